* sagwake model parameters of the core in the amplify phase: summing node, slew current, offset
.param frozen_gain4=0
.include $ROOT/benches/frozen_fixture.inc
xota_b vdda 0 b_vgp b_vgn b_otap b_otan b_vbp b_vbpc b_vbnc b_vcmfb sagwake_ota

* COPY C
* Copy b's network and OTA again, on copy b's bias, with its inputs, outputs and vcmfb held by
* sources at copy a's DC.
xnetwork_c vdda 0 vcm vcm c_vgp c_vgn c_outp c_outn vcm 0 high 0 high high 0 b_p2f b_p2fb b_p2s b_p2sb
+ sagwake_network
xota_c vdda 0 c_vgp c_vgn c_outp c_outn b_vbp b_vbpc b_vbnc c_vcmfb sagwake_ota
vc_gp c_vgp 0 dc 0 ac 0
vc_gn c_vgn 0 dc 0 ac 0
vc_outp c_outp 0 0
vc_outn c_outn 0 0
vc_cmfb c_vcmfb 0 0

.control
save v(a_vgp) v(a_vgn) v(a_vcmfb) v(a_outp) v(a_outn) v(b_outp) v(b_outn) v(b_vgp) v(b_vgn)
+ v(b_vcmfb) v(vcm) i(vc_gp) i(vc_gn) i(vc_outp) i(vc_outn)
.include $ROOT/benches/frozen_dc.ctl

* Figures go into variables, because each analysis below leaves its own plot.
foreach node gp gn outp outn cmfb
  let held = tran1.dc_$node
  alter vc_$node dc = $&held
end
let gp_up = tran1.dc_gp + 0.2
let gn_up = tran1.dc_gn - 0.2
let gp_down = tran1.dc_gp - 0.2
let gn_down = tran1.dc_gn + 0.2
set gp_up = $&gp_up
set gn_up = $&gn_up
set gp_down = $&gp_down
set gn_down = $&gn_down
set gp_held = $&tran1.dc_gp
set gn_held = $&tran1.dc_gn

* OFFSET
* copy a's outputs at zero input, late in its amplify phase
let out_offset_mv = (tran1.dc_outp - tran1.dc_outn)*1e3
let cm_offset_mv = cm_offset*1e3
set out_offset_mv = $&out_offset_mv
set cm_offset_mv = $&cm_offset_mv

* SUMMING NODE
* Cs and Cf end on AC ground at vcm and the held outputs, so each input sees Cs + Cf + its own
alter @vc_gp[acmag] = 0.5
alter @vc_gn[acmag] = 0.5
alter @vc_gn[acphase] = 180
ac lin 1 1meg 1meg
let node_ff = imag(i(vc_gn) - i(vc_gp))/(2*pi*1meg)*1e15
set node_ff = $&node_ff

* SLEW CURRENT
* inputs 0.4 V apart each way, outputs held near vcm; the smaller of the two output currents
alter vc_gp dc = $gp_up
alter vc_gn dc = $gn_up
op
let slew = abs(i(vc_outn) - i(vc_outp))/2*1e6
set slew_up = $&slew
alter vc_gp dc = $gp_down
alter vc_gn dc = $gn_down
op
let slew = abs(i(vc_outn) - i(vc_outp))/2*1e6
set slew_ua = $&slew
if $slew_up < $slew_ua
  set slew_ua = $slew_up
end

echo "out_offset_mv = $out_offset_mv"
echo "cm_offset_mv = $cm_offset_mv"
echo "node_ff = $node_ff"
echo "slew_ua = $slew_ua"
.endc
.end
