* sagwake supply-step schedule, shared by the gain settings. The deck that includes it sets vid
* and drives gain4_src. Its supply_step, step_up and step_down replace the zero step of
* stage_sources.inc (the last .param wins).

* INPUT
* +vid and -vid in turn, each held for one period and changing in the middle of phase 2
vin vid_src 0 pulse({vid} {-vid} 375n 5n 5n 495n 1000n)

* WAKE-UP
vrst rst_src 0 {vddd}
ven en_src 0 pwl(0 0 40n 0 41n {vddd})

* SUPPLY
* +50 mV in 10 ns, 40 ns into the amplify phase that ends at 2990 ns, and back 40 ns into the
* one that ends at 4490 ns, through the 0.5 ohm line and decoupling of stage_sources.inc
.param supply_step=0.05 step_up=2800n step_down=4300n

.control
save v(outp) v(outn) v(vcm) v(inp) v(inn) v(phi1) v(phi2) v(ready) v(vdda) v(xdut.vcmfb) v(xdut.xstage.vbn)
tran 0.1n 5.5u 0 4n uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata supply_step.dat v(outp) v(outn) v(vcm) v(inp) v(inn) v(phi1) v(phi2) v(ready) v(vdda) v(xdut.vcmfb)
+ v(xdut.xstage.vbn)
.endc
