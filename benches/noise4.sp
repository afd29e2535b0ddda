* sagwake output noise testbench, amplify phase at gain 4 (estimate from .noise)
.param frozen_gain4=1
.include $ROOT/benches/noise_body.inc
.end
