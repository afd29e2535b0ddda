* sagwake offset testbench: zero input, one mismatch sample a run
.include $ROOT/benches/stage_fixture.inc

* Gain 2 for the first outputs, then gain4 is raised in the middle of an amplify phase, so the
* sample that starts at the next phi1 edge is at gain 4.
vin vid_src 0 0
vgain4 gain4_src 0 pwl(0 0 1875n 0 1876n {vddd})
vrst rst_src 0 {vddd}
ven en_src 0 pwl(0 0 40n 0 41n {vddd})

.control
save v(outp) v(outn) v(ready) v(gain4_out)
tran 0.1n 2.5u 0 2n uic

* second amplified output after ready, then the first at gain 4, each just before phi2 falls
meas tran ready_at when v(ready)=0.5 rise=1
let vod = v(outp) - v(outn)
meas tran vod_end find vod at=1989n
meas tran vod4_end find vod at=2489n
meas tran flag2 find v(gain4_out) at=1989n
meas tran flag4 find v(gain4_out) at=2489n
if ready_at > 1.5u
  echo "offset: ready came too late to take the second output"
  quit 1
end
if flag2 > 0.5 or flag4 < 0.5
  echo "offset: gain4_out does not report the expected settings"
  quit 1
end
let offset_mv = vod_end/2*1e3
let offset4_mv = vod4_end/4*1e3
echo "offset_mv = $&offset_mv"
echo "offset4_mv = $&offset4_mv"
.endc
.end
