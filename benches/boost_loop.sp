* sagwake boost loop testbench: loop gain of the n-side cascode boost by Tian's method, amplify phase
.param frozen_gain4=0
.include $ROOT/benches/frozen_fixture.inc
.include boost_probe.spice

* copy b's OTA with the boostn net split between the boost amplifier and the cascode gates
xota_b vdda 0 b_vgp b_vgn b_otap b_otan b_vbp b_vbpc b_vbnc b_vcmfb b_boost b_boost_gate sagwake_ota_probe
vprobe_boost b_boost b_boost_gate dc 0 ac 0
iprobe_boost 0 b_boost dc 0 ac 0

.control
save v(a_vgp) v(a_vgn) v(a_vcmfb) v(a_outp) v(a_outn) v(b_outp) v(b_outn) v(b_vgp) v(b_vgn)
+ v(b_vcmfb) v(vcm) v(b_boost) i(vprobe_boost)
.include $ROOT/benches/frozen_dc.ctl
let boost_op = v(b_boost)
echo "boost_v = $&boost_op"

* VOLTAGE INJECTION
alter @vprobe_boost[acmag] = 1
ac dec 20 1k 10G
let v1 = v(b_boost)
let i1 = i(vprobe_boost)

* CURRENT INJECTION
alter @vprobe_boost[acmag] = 0
alter @iprobe_boost[acmag] = 1
ac dec 20 1k 10G
let loop = -1/(1 - 1/(2*(ac1.i1*v(b_boost) - ac1.v1*i(vprobe_boost)) + ac1.v1 + i(vprobe_boost)))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac boost_dc_db find loop_db at=1k
meas ac boost_fc when loop_db=0
meas ac boost_phase_fc find loop_phase at=boost_fc
let boost_fc_mhz = boost_fc/1e6
let boost_pm_deg = 180 + boost_phase_fc
echo "boost_loop_db = $&boost_dc_db"
echo "boost_fc_mhz = $&boost_fc_mhz"
echo "boost_pm_deg = $&boost_pm_deg"
.endc
.end
