* sagwake offset testbench: zero input, one mismatch sample a run
.include $ROOT/benches/stage_fixture.inc

vin vid_src 0 0
vrst rst_src 0 {vddd}
ven en_src 0 pwl(0 0 40n 0 41n {vddd})

.control
save v(outp) v(outn) v(ready)
tran 0.1n 2.5u 0 2n uic
* third amplified output after ready, taken just before phi2 falls
meas tran ready_at when v(ready)=0.5 rise=1
let vod = v(outp) - v(outn)
meas tran vod_end find vod at=2489n
if ready_at > 1.5u
  echo "offset: ready came too late to take the third output"
  quit 1
end
let offset_mv = vod_end/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
