* sagwake supply rejection testbench body, shared by both gain settings
.include $ROOT/benches/frozen_fixture.inc
xota_b vdda 0 b_vgp b_vgn b_otap b_otan b_vbp b_vbpc b_vbnc b_vcmfb sagwake_ota

.control
save v(a_vgp) v(a_vgn) v(a_vcmfb) v(a_outp) v(a_outn) v(b_outp) v(b_outn) v(b_vgp) v(b_vgn)
+ v(b_vcmfb) v(vcm) v(vdda)
.include $ROOT/benches/frozen_dc.ctl

* SUPPLY TO OUTPUT COMMON MODE
alter @vripple[acmag] = 1
ac dec 20 1k 100Meg
let cm_gain = (v(b_outp) + v(b_outn))/2/v(vdda)
let cm_gain_db = db(cm_gain)

* A failed meas keeps the old value, so every figure starts far out of range.
let cm_gain_10k_db = 1e9
let cm_gain_100k_db = 1e9
let cm_gain_1m_db = 1e9
meas ac cm_gain_10k_db find cm_gain_db at=10k
meas ac cm_gain_100k_db find cm_gain_db at=100k
meas ac cm_gain_1m_db find cm_gain_db at=1Meg
if cm_gain_10k_db > 1e8 | cm_gain_100k_db > 1e8 | cm_gain_1m_db > 1e8
  echo "error: psrr has no common-mode gain at 10 kHz, 100 kHz or 1 MHz"
  quit 1
end
let psrr_cm_10k_db = -cm_gain_10k_db
let psrr_cm_100k_db = -cm_gain_100k_db
let psrr_cm_1m_db = -cm_gain_1m_db
echo "psrr_cm_10k_db = $&psrr_cm_10k_db"
echo "psrr_cm_100k_db = $&psrr_cm_100k_db"
echo "psrr_cm_1m_db = $&psrr_cm_1m_db"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.dat cm_gain_db
.endc
