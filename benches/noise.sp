* sagwake output noise testbench, amplify phase (estimate from .noise)
.param frozen_gain4=0
.include $ROOT/benches/noise_body.inc
.end
