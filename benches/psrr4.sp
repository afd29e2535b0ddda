* sagwake supply rejection testbench, common mode, amplify phase at gain 4
.param frozen_gain4=1
.include $ROOT/benches/psrr_body.inc
.end
