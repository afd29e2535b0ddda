* sagwake loop testbench: differential and common-mode loop gain by Tian's method, amplify phase
.param frozen_gain4=0
.include $ROOT/benches/loop_body.inc
.end
