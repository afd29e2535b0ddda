* sagwake loop testbench on the drawn CMFB, other cells from their schematics
.include $ROOT/benches/leaf_schematics.inc
.include $ROOT/benches/loop.sp
.end
