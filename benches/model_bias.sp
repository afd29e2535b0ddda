* sagwake model parameter of the bias: start after enable with the wake-up load
.include $ROOT/benches/bias_load.inc

.include $ROOT/benches/bias_step.inc

.control
save v(pwr_en_s) i(vpp_s) i(vpn_s)
tran 1n 5u

* As in bias_start, against the currents at the end of the run, which the bias reaches within
* a microsecond of enable.
let ip_s = i(vpp_s)
let in_s = -i(vpn_s)
let ip_end = -1
let in_end = -1
meas tran ip_end find ip_s at=4.9u
meas tran in_end find in_s at=4.9u
let err_p = abs(ip_s/ip_end - 1)
let err_n = abs(in_s/in_end - 1)
let err = (err_p + err_n + abs(err_p - err_n))/2
let t_settle = -1
meas tran t_settle when err=0.01 cross=last
let t_enable = -1
meas tran t_enable when v(pwr_en_s)=0.5 rise=1
if ip_end > 0 & in_end > 0 & t_settle > 0 & t_enable > 0
  let settle_ns = (t_settle - t_enable)*1e9
  echo "settle_ns = $&settle_ns"
else
  echo "error: model_bias missed its event"
end
.endc
.end
