* sagwake stage fixture: the stage and its loads on the sources of stage_sources.inc.
* The deck that includes it drives en_src, rst_src, vid_src and gain4_src.
.include $ROOT/spice/sagwake.spice
.include $ROOT/build/xschem/sagwake_core.spice
.include $ROOT/build/seq/sagwake_seq.spice

.include $ROOT/benches/stage_sources.inc

* SEQUENCER INPUTS
rrst rst_src rst_n 50
ren en_src en 50
rgain4 gain4_src gain4 50

* STAGE AND LOADS
xdut vdda vddd 0 inp inn outp outn vcm phi1 phi2 en rst_n ready gain4 gain4_out sagwake
cloadp outp 0 1p
cloadn outn 0 1p
cready ready 0 5f
cgain4_out gain4_out 0 5f
