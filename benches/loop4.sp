* sagwake loop testbench: differential and common-mode loop gain by Tian's method, amplify phase at gain 4
.param frozen_gain4=1
.include $ROOT/benches/loop_body.inc
.end
