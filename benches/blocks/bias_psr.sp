bias_psr: sagwake_bias supply sensitivity with the wake-up load, vdda stepped by 50 mV

.include $ROOT/benches/bias_load.inc

* SUPPLY
* The step comes at 3 us, well after start-up, and the figures are read 2 us later.
.param dstep=0.05
vsup sup 0 pwl(0 {vdd} 3u {vdd} 3.01u {vdd+dstep})
rsup sup vdda 1
vmeter vdda vdda_bias 0

* ENABLE
ven en_src 0 pwl(0 0 100n 0 101n {vddd})
ren en_src pwr_en 100
venb enb_src 0 pwl(0 {vddd} 100n {vddd} 101n 0)
renb enb_src pwr_enb 100

* WAKE-UP LOAD
vhigh high 0 {vddd}
vcm cm_src 0 {vdd/2}
rcm cm_src vcm 100
xload vdda vdda_bias high pwr_en pwr_enb vcm ppm pnm bias_wake_load
vpp ppm 0 0.6
vpn pnm 0 0.6

.control
save v(vdda) v(xload.vbp) v(xload.vbn) i(vpp)
tran 1n 5u

* Every measure starts out of range, because a failed measure keeps its old value.
let before = -1
let after = -1
let vbp_before = -1
let vbp_after = -1
let vbn_before = -1
let vbn_after = -1
let ip_before = -1
let ip_after = -1
meas tran before find v(vdda) at=2.95u
meas tran after find v(vdda) at=4.95u
meas tran vbp_before find v(xload.vbp) at=2.95u
meas tran vbp_after find v(xload.vbp) at=4.95u
meas tran vbn_before find v(xload.vbn) at=2.95u
meas tran vbn_after find v(xload.vbn) at=4.95u
meas tran ip_before find i(vpp) at=2.95u
meas tran ip_after find i(vpp) at=4.95u

if before > 0 & after > before & vbp_before > 0 & vbp_after > 0 & vbn_before > 0 & vbn_after > 0 & ip_before > 0 & ip_after > 0
  let step_mv = (after - before)*1e3
  let source_drop_mv = (before - vbp_before)*1e3
  let source_drop_change_mv = ((after - vbp_after) - (before - vbp_before))*1e3
  let vbn_change_mv = (vbn_after - vbn_before)*1e3
  let iu_ua = ip_before*1e6
  echo "step_mv = $&step_mv"
  echo "source_drop_mv = $&source_drop_mv"
  echo "source_drop_change_mv = $&source_drop_change_mv"
  echo "vbn_change_mv = $&vbn_change_mv"
  echo "iu_source_ua = $&iu_ua"
else
  echo "error: bias_psr measure missed its value"
end
.endc
.end
