* sagwake noise testbench body, shared by both gain settings
.include $ROOT/benches/frozen_fixture.inc
xota_b vdda 0 b_vgp b_vgn b_otap b_otan b_vbp b_vbpc b_vbnc b_vcmfb sagwake_ota
.csparam nominal_gain={2 + 2*frozen_gain4}

.control
save v(a_vgp) v(a_vgn) v(a_vcmfb) v(a_outp) v(a_outn) v(b_outp) v(b_outn) v(b_vgp) v(b_vgn)
+ v(b_vcmfb) v(vcm)
.include $ROOT/benches/frozen_dc.ctl

* differential output noise from 1 kHz, well below the closed-loop bandwidth, to 2 GHz
* The save list of the transient would leave .noise with nothing to write, so it is cleared.
delete all
noise v(b_outp, b_outn) vgp_pin dec 20 1k 2G
setplot noise2
let out_uv = onoise_total*1e6
let in_uv = out_uv/nominal_gain
echo "out_uv = $&out_uv"
echo "in_uv = $&in_uv"

* density for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
