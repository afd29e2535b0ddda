* sagwake OTA open-loop gain testbench, amplify-phase operating point
.param frozen_gain4=0
.include $ROOT/benches/frozen_fixture.inc
xota_b vdda 0 b_vgp b_vgn b_otap b_otan b_vbp b_vbpc b_vbnc b_vcmfb sagwake_ota

* differential test current into the OTA inputs
itest_p 0 b_vgp dc 0 ac 0
itest_n 0 b_vgn dc 0 ac 0

.control
save v(a_vgp) v(a_vgn) v(a_vcmfb) v(a_outp) v(a_outn) v(b_otap) v(b_otan) v(b_vgp) v(b_vgn)
+ v(b_outp) v(b_outn) v(b_vcmfb) v(vcm)
.include $ROOT/benches/frozen_dc.ctl

* The feedback network stays in place, so the gain is the ratio of the OTA's own output and
* input voltages rather than an output over a source.
alter @itest_p[acmag] = 1n
alter @itest_n[acmag] = 1n
alter @itest_n[acphase] = 180
ac dec 20 10 2G
let gain = (v(b_otap) - v(b_otan))/(v(b_vgp) - v(b_vgn))
let gain_db_curve = db(gain)
meas ac gain_db find gain_db_curve at=100
meas ac unity_hz when gain_db_curve=0
let unity_mhz = unity_hz/1e6
echo "gain_db = $&gain_db"
echo "unity_mhz = $&unity_mhz"
.endc
.end
