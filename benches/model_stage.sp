* sagwake model testbench, transistor side: one wake-up, then one level a period at gain 2 and then gain 4
.include $ROOT/benches/stage_fixture.inc

* INPUT AND WAKE-UP
* levels.inc is written beside the deck with the same schedule as the model's levels.txt.
* It holds the input PWL (vin into vid_src), gain4's PWL (vgain4 into gain4_src) and the
* parameter en_rise.
.include levels.inc
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
ven en_src 0 pwl(0 0 {en_rise - 0.5n} 0 {en_rise + 0.5n} {vddd})

.control
save v(outp) v(outn) v(vcm) v(inp) v(inn) v(phi1) v(phi2) v(en) v(ready) v(gain4_out)
tran 0.1n $&stop_time 0 4n uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata model_stage.dat v(outp) v(outn) v(vcm) v(inp) v(inn) v(phi1) v(phi2) v(en) v(ready) v(gain4_out)
.endc
.end
