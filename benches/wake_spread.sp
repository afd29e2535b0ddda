* sagwake wake-up spread testbench: one wake-up and two later amplify phases at full swing
.include $ROOT/benches/stage_fixture.inc

.param vid=0.25
vgain4 gain4_src 0 0
.include $ROOT/benches/wake_spread_run.inc
.end
