* DC of copy b from a transient of copy a, taken late in its fourth amplify phase
tran 0.1n 2.5u 0 2n
meas tran dc_gp find v(a_vgp) at=2485n
meas tran dc_gn find v(a_vgn) at=2485n
meas tran dc_cmfb find v(a_vcmfb) at=2485n
meas tran dc_outp find v(a_outp) at=2485n
meas tran dc_outn find v(a_outn) at=2485n
alter vgp_pin dc = $&dc_gp
alter vgn_pin dc = $&dc_gn
alter vcmfb_pin dc = $&dc_cmfb
alter voutp_pin dc = $&dc_outp
alter voutn_pin dc = $&dc_outn
alter @edda[gain] = 1
alter @eddd[gain] = 1
alter @ecm[gain] = 1
alter @ehigh[gain] = 1

* operating point of copy b, refused where its output common mode is off
op
let out_cm = (v(b_outp) + v(b_outn))/2
let vg_cm = (v(b_vgp) + v(b_vgn))/2
let vcmfb_op = v(b_vcmfb)
let cm_offset = out_cm - v(vcm)
echo "out_cm_v = $&out_cm"
echo "vcmfb_v = $&vcmfb_op"
echo "vg_cm_v = $&vg_cm"
if abs(cm_offset) > 0.05
  echo "frozen: output common mode $&cm_offset V from vcm, so no figure is given"
  quit 1
end
