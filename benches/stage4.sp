* sagwake stage testbench at gain 4: two wake-ups, alternating full-scale input
.include $ROOT/benches/stage_fixture.inc

.param vid=0.125
vgain4 gain4_src 0 {vddd}

* INPUT
* Held through both wake-ups so that each first output can be compared with a later one, then
* alternated every period, changing in the middle of phase 2.
vin vid_src 0 pwl(0 {vid} 5875n {vid} 5880n {-vid} 6375n {-vid} 6380n {vid} 6875n {vid} 6880n {-vid})

* WAKE-UPS
* en just after a phi1 edge (540 ns), the longest wait for ready, and just before one
* (3480 ns), where the g4 flop leaves its reset 30 ns before the edge that loads it
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
ven en_src 0 pwl(0 0 540n 0 541n {vddd} 3100n {vddd} 3101n 0 3480n 0 3481n {vddd})

.csparam stop_time=7.55u
.include $ROOT/benches/stage_record.inc
.end
