* sagwake offset and wake-up spread testbench: one mismatch sample a run. A wake-up at full swing
* gives the first and steady common mode and the gain, then zero input gives the offset at gain 2
* and at gain 4.
.include $ROOT/benches/stage_fixture.inc

* gain4 is raised in the middle of the amplify phase of the zero-input output at gain 2, so the
* sample that starts at the next phi1 edge is at gain 4
.param vid=0.25
vgain4 gain4_src 0 pwl(0 0 2875n 0 2876n {vddd})
.include $ROOT/benches/wake_spread_run.inc

.control
* the two zero-input outputs, each 1 ns before phi2 falls
let t_zero2 = first_fall + 1499n
let t_zero4 = first_fall + 1999n
meas tran vod_zero2 find vod at=$&t_zero2
meas tran vod_zero4 find vod at=$&t_zero4
meas tran flag2 find v(gain4_out) at=$&t_zero2
meas tran flag4 find v(gain4_out) at=$&t_zero4
if flag2 > 0.5 or flag4 < 0.5
  echo "offset: gain4_out does not report the expected settings"
  quit 1
end
let offset_mv = vod_zero2/2*1e3
let offset4_mv = vod_zero4/4*1e3
echo "offset_mv = $&offset_mv"
echo "offset4_mv = $&offset4_mv"
.endc
.end
