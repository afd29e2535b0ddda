* sagwake stage testbench at gain 2: wake-ups, en pulse, alternating full-scale input
.include $ROOT/benches/stage_fixture.inc

.param vid=0.25
vgain4 gain4_src 0 0
.include $ROOT/benches/stage_run.inc
.end
