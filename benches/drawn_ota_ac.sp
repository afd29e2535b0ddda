* sagwake OTA gain testbench on the drawn OTA, other cells from their schematics
.include $ROOT/benches/leaf_schematics.inc
.include $ROOT/benches/ota_ac.sp
.end
