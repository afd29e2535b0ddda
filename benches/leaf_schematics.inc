* Every leaf cell from its schematic, for the testbenches of a drawn cell's own configuration,
* which lists that cell alone. signoff replaces the drawn cell's copy by its extraction.
.include $ROOT/build/xschem/sagwake_bias.spice
.include $ROOT/build/xschem/sagwake_ota.spice
.include $ROOT/build/xschem/sagwake_cmfb.spice
.include $ROOT/build/xschem/sagwake_switch.spice
.include $ROOT/build/xschem/sagwake_caps.spice
.include $ROOT/build/xschem/sagwake_phase.spice
