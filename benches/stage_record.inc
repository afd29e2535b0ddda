* sagwake stage record, shared by the stage testbenches of both gain settings.
* The deck that includes it sets stop_time with .csparam.
.control
save v(outp) v(outn) v(vcm) v(inp) v(inn) v(phi1) v(phi2) v(en) v(ready) v(gain4_out) i(vdda)
tran 0.1n $&stop_time 0 4n uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata stage.dat v(outp) v(outn) v(vcm) v(inp) v(inn) v(phi1) v(phi2) v(en) v(ready) v(gain4_out) i(vdda)
.endc
