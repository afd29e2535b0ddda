* sagwake stage testbench at gain 4: wake-ups, en pulse, alternating full-scale input
.include $ROOT/benches/stage_fixture.inc

.param vid=0.125
vgain4 gain4_src 0 {vddd}
.include $ROOT/benches/stage_run.inc
.end
