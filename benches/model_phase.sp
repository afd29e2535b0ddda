* sagwake model parameter of the phase drivers: p1d falling after p1, second cycle
.csparam supply={vdd}

.include $ROOT/benches/blocks/phase_fixture.inc

.control
save v(p1) v(p1d)
tran 5p 1050n 0 20p
let half = supply/2
let p1d_fall_ns = -1
meas tran p1d_fall_ns trig v(p1) val=$&half fall=1 td=500n targ v(p1d) val=$&half fall=1 td=500n > /dev/null
if p1d_fall_ns > 0
  let p1d_fall_ns = p1d_fall_ns*1e9
  echo "p1d_fall_ns = $&p1d_fall_ns"
else
  echo "error: model_phase missed the p1d edge"
end
.endc
.end
