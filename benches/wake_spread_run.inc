* sagwake wake-up schedule, shared by the offset deck (gain 2, then gain 4) and the gain-4 spread
* deck. The deck that includes it sets vid and drives gain4_src; a later .control block of the deck
* may take the zero-input outputs at first_fall + 1499 ns and + 1999 ns.

* +vid through the wake-up and the first amplify phase, -vid for the next, +vid for the next, then
* zero. Each level changes 90 ns into phase 1, 140 ns before the input is sampled.
vin vid_src 0 pwl(0 {vid} 1600n {vid} 1605n {-vid} 2100n {-vid} 2105n {vid} 2600n {vid} 2605n 0)
vrst rst_src 0 {vddd}
ven en_src 0 pwl(0 0 40n 0 41n {vddd})

.control
save v(outp) v(outn) v(vcm) v(inp) v(inn) v(phi2) v(ready) v(vddd) v(gain4_out)
tran 0.1n 3.55u 0 4n uic

* outputs taken 1 ns before phi2 falls, in the first amplify phase after ready and the later ones
meas tran ready_at when v(ready)=0.5 rise=1
if ready_at > 1.5u
  echo "wake-up schedule: ready came too late for four later amplify phases"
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

* the -vid and +vid phases together, so the offset drops out of the gain
let first_cm_mv = first_cm*1e3
let steady_cm_mv = third_cm*1e3
let spread_gain = (vod_third - vod_second)/(vid_third - vid_second)
echo "first_cm_mv = $&first_cm_mv"
echo "steady_cm_mv = $&steady_cm_mv"
echo "gain = $&spread_gain"
.endc
