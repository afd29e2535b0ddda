* sagwake power-down testbench: en low, clocks running
.include $ROOT/benches/stage_fixture.inc

vin vid_src 0 0.25
vgain4 gain4_src 0 0
vrst rst_src 0 {vddd}
ven en_src 0 0

.control
save i(vdda) v(outp) v(outn)
tran 0.1n 3u 0 5n uic
* whole periods after the start-up transient
meas tran idd avg i(vdda) from=1.01u to=2.51u
let idd_na = -idd*1e9
echo "idd_na = $&idd_na"
.endc
.end
