* sagwake supply rejection testbench, common mode, amplify phase
.param frozen_gain4=0
.include $ROOT/benches/psrr_body.inc
.end
