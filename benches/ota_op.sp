* sagwake OTA operating point in the amplify phase, at three output points (run by benches/ota_op.py)
.param frozen_gain4=0
.include $ROOT/benches/frozen_fixture.inc
xota_b vdda 0 b_vgp b_vgn b_otap b_otan b_vbp b_vbpc b_vbnc b_vcmfb sagwake_ota

.control
save v(a_vgp) v(a_vgn) v(a_vcmfb) v(a_outp) v(a_outn) v(b_outp) v(b_outn) v(b_vgp) v(b_vgn)
+ v(b_vcmfb) v(vcm)
.include $ROOT/benches/frozen_dc.ctl

* output points and device probes, written by ota_op.py for this netlist
.include ota_op_points.ctl
.endc
.end
