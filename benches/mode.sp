* sagwake mode testbench: gain4 changed while the stage runs at alternating full-scale input
.include $ROOT/benches/stage_fixture.inc

* INPUT
* 0.125 V, the full scale of gain 4, alternated every period in the middle of phase 2
vin vid_src 0 pulse(0.125 -0.125 375n 1n 1n 499n 1000n)

* GAIN CHANGES
* high in the middle of phase 1 (2125 ns), low in the middle of phase 2 (3375 ns), then high
* and low again inside the window of the g4 flop, 90 ps before the 50 % point of phi1 rising
* at 4510 and 5510 ns
vgain4 gain4_src 0 pwl(0 0 2125n 0 2126n {vddd} 3375n {vddd} 3376n 0
+ 4510.40n 0 4510.42n {vddd} 5510.40n {vddd} 5510.42n 0)

vrst rst_src 0 {vddd}
ven en_src 0 pwl(0 0 40n 0 41n {vddd})

.control
save v(outp) v(outn) v(vcm) v(inp) v(inn) v(phi1) v(phi2) v(ready) v(gain4) v(gain4_out)
tran 0.1n 6.6u 0 4n uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mode.dat v(outp) v(outn) v(vcm) v(inp) v(inn) v(phi1) v(phi2) v(ready) v(gain4) v(gain4_out)
.endc
.end
