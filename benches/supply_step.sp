* sagwake supply-step testbench at gain 2: alternating full-scale input, vdda stepped by +50 mV and back
.include $ROOT/benches/stage_fixture.inc

.param vid=0.25
vgain4 gain4_src 0 0
.include $ROOT/benches/supply_step_run.inc
.end
