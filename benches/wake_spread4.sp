* sagwake wake-up spread testbench at gain 4: one wake-up and the later amplify phases at full swing
.include $ROOT/benches/stage_fixture.inc

.param vid=0.125
vgain4 gain4_src 0 {vddd}
.include $ROOT/benches/wake_spread_run.inc
.end
