* sagwake wake-up spread schedule, shared by the gain settings. The deck that includes it sets vid
* and drives gain4_src.

* +vid through the wake-up and the first amplify phase, -vid for the next, then +vid.
* Each level changes in the middle of phase 2, well before it is sampled.
vin vid_src 0 pwl(0 {vid} 1600n {vid} 1605n {-vid} 2100n {-vid} 2105n {vid})
vrst rst_src 0 {vddd}
ven en_src 0 pwl(0 0 40n 0 41n {vddd})

.control
save v(outp) v(outn) v(vcm) v(inp) v(inn) v(phi2) v(ready) v(vddd)
tran 0.1n 2.55u 0 2n uic

* outputs taken 1 ns before phi2 falls, in the first amplify phase after ready and two later
meas tran ready_at when v(ready)=0.5 rise=1
if ready_at > 1.5u
  echo "wake_spread: ready came too late for two later amplify phases"
  quit 1
end
meas tran vddd_level find v(vddd) at=1u
let half = vddd_level/2
meas tran first_fall when v(phi2)=$&half fall=1 from=$&ready_at
let t_first = first_fall - 1n
let t_second = first_fall + 499n
let t_third = first_fall + 999n
let out_cm = (v(outp) + v(outn))/2 - v(vcm)
let vod = v(outp) - v(outn)
let vid_in = v(inp) - v(inn)
meas tran first_cm find out_cm at=$&t_first
meas tran third_cm find out_cm at=$&t_third
meas tran vod_second find vod at=$&t_second
meas tran vod_third find vod at=$&t_third
meas tran vid_second find vid_in at=$&t_second
meas tran vid_third find vid_in at=$&t_third

* the -0.25 V and +0.25 V phases together, so the offset drops out of the gain
let first_cm_mv = first_cm*1e3
let steady_cm_mv = third_cm*1e3
let spread_gain = (vod_third - vod_second)/(vid_third - vid_second)
echo "first_cm_mv = $&first_cm_mv"
echo "steady_cm_mv = $&steady_cm_mv"
echo "gain = $&spread_gain"
.endc
