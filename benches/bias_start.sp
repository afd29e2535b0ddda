bias_start: sagwake_bias start-up and supply ramp with the wake-up load

* Other cells from their schematics, for a configuration that lists the bias alone
.include $ROOT/benches/leaf_schematics.inc
.include $ROOT/benches/bias_load.inc

.include $ROOT/benches/bias_step.inc

* SUPPLY RAMP, ENABLE HIGH
vsup_r sup_r 0 pwl(0 0 100n 0 20.1u {vdd})
rsup_r sup_r vdda_r 1
rhigh_r sup_r high_r 100
ren_r high_r pwr_en_r 100
renb_r pwr_enb_r 0 100
vcm_r cmsrc_r 0 pwl(0 0 100n 0 20.1u {vdd/2})
rcm_r cmsrc_r vcm_r 100
xload_r vdda_r vdda_r high_r pwr_en_r pwr_enb_r vcm_r ppm_r pnm_r bias_wake_load
vpp_r ppm_r 0 0.6
vpn_r pnm_r 0 0.6

.control
save v(pwr_en_s) i(vpp_s) i(vpn_s) i(vpp_r) i(vpn_r)
* Steps of 2 ns at most: at tt settle_ns was 283.7 ns against 283.9 ns with 1 ns steps, at a
* quarter of the run time.
tran 1n 22u 0 2n

let ip_s = i(vpp_s)
let in_s = -i(vpn_s)
let ip_r = i(vpp_r)
let in_r = -i(vpn_r)

* FINAL VALUES
* Every measure starts from -1, because a failed measure keeps its old value and the figures below must then not be printed.
let ip_end = -1
let in_end = -1
meas tran ip_end find ip_s at=21.9u
meas tran in_end find in_s at=21.9u

* SETTLING AFTER ENABLE
let err_p = abs(ip_s/ip_end - 1)
let err_n = abs(in_s/in_end - 1)
let err = (err_p + err_n + abs(err_p - err_n))/2
let t_settle = -1
meas tran t_settle when err=0.01 cross=last
let t_enable = -1
meas tran t_enable when v(pwr_en_s)=0.5 rise=1

* RAMP
let ip_ramp = -1
let in_ramp = -1
meas tran ip_ramp find ip_r at=21.9u
meas tran in_ramp find in_r at=21.9u

if ip_end > 0 & in_end > 0 & t_settle > 0 & t_enable > 0 & ip_ramp > -1 & in_ramp > -1
  let settle_ns = (t_settle - t_enable)*1e9
  let ramp_p = abs(ip_ramp/ip_end - 1)
  let ramp_n = abs(in_ramp/in_end - 1)
  let ramp_error_pct = 100*(ramp_p + ramp_n + abs(ramp_p - ramp_n))/2
  let ip_ua = ip_end*1e6
  let in_ua = in_end*1e6
  echo "probe_p_ua = $&ip_ua"
  echo "probe_n_ua = $&in_ua"
  echo "settle_ns = $&settle_ns"
  echo "ramp_error_pct = $&ramp_error_pct"
else
  echo "error: bias_start measure missed its event"
end
.endc
.end
