* sagwake loop testbench body, shared by both gain settings
.include $ROOT/benches/frozen_fixture.inc
xota_b vdda 0 b_vgp b_vgn b_otap b_otan b_vbp b_vbpc b_vbnc b_vcmfb sagwake_ota

.control
save v(a_vgp) v(a_vgn) v(a_vcmfb) v(a_outp) v(a_outn) v(b_otap) v(b_otan) i(vprobe_p) i(vprobe_n)
+ v(b_outp) v(b_outn) v(b_vgp) v(b_vgn) v(b_vcmfb) v(vcm)
.include $ROOT/benches/frozen_dc.ctl

* DIFFERENTIAL LOOP
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 180
ac dec 20 1k 2G
let dm_v1 = (v(b_otap) - v(b_otan))/2
let dm_i1 = (i(vprobe_p) - i(vprobe_n))/2
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 180
ac dec 20 1k 2G
let dm_v2 = (v(b_otap) - v(b_otan))/2
let dm_i2 = (i(vprobe_p) - i(vprobe_n))/2
let dm_t = -1/(1 - 1/(2*(ac1.dm_i1*dm_v2 - ac1.dm_v1*dm_i2) + ac1.dm_v1 + dm_i2))
let dm_db = db(dm_t)
let dm_phase = 180/pi*cph(dm_t)
meas ac dm_dc_db find dm_db at=1k
meas ac dm_fc when dm_db=0
meas ac dm_phase_fc find dm_phase at=dm_fc
let dm_fc_mhz = dm_fc/1e6
let dm_pm_deg = 180 + dm_phase_fc
echo "dm_loop_db = $&dm_dc_db"
echo "dm_fc_mhz = $&dm_fc_mhz"
echo "dm_pm_deg = $&dm_pm_deg"

* COMMON-MODE LOOP
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 0
ac dec 20 1k 2G
let cm_v1 = (v(b_otap) + v(b_otan))/2
let cm_i1 = (i(vprobe_p) + i(vprobe_n))/2
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 0
ac dec 20 1k 2G
let cm_v2 = (v(b_otap) + v(b_otan))/2
let cm_i2 = (i(vprobe_p) + i(vprobe_n))/2
let cm_t = -1/(1 - 1/(2*(ac3.cm_i1*cm_v2 - ac3.cm_v1*cm_i2) + ac3.cm_v1 + cm_i2))
let cm_db = db(cm_t)
let cm_phase = 180/pi*cph(cm_t)
meas ac cm_dc_db find cm_db at=1k
meas ac cm_fc when cm_db=0
meas ac cm_phase_fc find cm_phase at=cm_fc

let cm_fc_mhz = cm_fc/1e6
let cm_pm_deg = 180 + cm_phase_fc
echo "cm_loop_db = $&cm_dc_db"
echo "cm_fc_mhz = $&cm_fc_mhz"
echo "cm_pm_deg = $&cm_pm_deg"

* CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
setplot ac2
wrdata loop_dm.dat dm_db dm_phase
setplot ac4
wrdata loop_cm.dat cm_db cm_phase
.endc
