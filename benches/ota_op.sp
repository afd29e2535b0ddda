* sagwake OTA operating point in the amplify phase, for the OTA note (run with --schematic)
.include $ROOT/benches/frozen_fixture.inc
xota_b vdda 0 b_vgp b_vgn b_otap b_otan b_vbp b_vbpc b_vbnc b_vcmfb sagwake_ota

.control
save v(a_vgp) v(a_vgn) v(a_vcmfb) v(a_outp) v(a_outn) v(b_outp) v(b_outn) v(b_vgp) v(b_vgn)
+ v(b_vcmfb) v(vcm)
.include $ROOT/benches/frozen_dc.ctl

* drain current, vds and saturation voltage of every OTA device, magnitudes
foreach device xmt xmtc xm1 xm2 xm3 xm4 xm5 xm6 xmb1n xmb2n xmb3n xmb1p xmb2p xmb3p xmb8 xmb9
  let id_ua = abs(@n.xota_b.{$device}.nsg13_lv_pmos[ids])*1e6
  let vds = abs(@n.xota_b.{$device}.nsg13_lv_pmos[vds])
  let vdsat = abs(@n.xota_b.{$device}.nsg13_lv_pmos[vdss])
  echo "{$device}_id_ua = $&id_ua"
  echo "{$device}_vds = $&vds"
  echo "{$device}_vdsat = $&vdsat"
end
foreach device xm7 xm8 xm9 xm11 xmb4n xmb5n xmb4p xmb5p xmb6 xmb7
  let id_ua = abs(@n.xota_b.{$device}.nsg13_lv_nmos[ids])*1e6
  let vds = abs(@n.xota_b.{$device}.nsg13_lv_nmos[vds])
  let vdsat = abs(@n.xota_b.{$device}.nsg13_lv_nmos[vdss])
  echo "{$device}_id_ua = $&id_ua"
  echo "{$device}_vds = $&vds"
  echo "{$device}_vdsat = $&vdsat"
end
.endc
.end
