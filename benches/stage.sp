* sagwake stage testbench at gain 2: wake-ups, en pulse, alternating full-scale input
.include $ROOT/benches/stage_fixture.inc

.param vid=0.25
vgain4 gain4_src 0 0

* INPUT
* Held for each wake-up so that its first output can be compared with a later one, then
* alternated every period, changing in the middle of phase 2.
vin vid_src 0 pwl(0 {vid} 3800n {vid} 3805n {-vid} 9875n {-vid} 9880n {vid}
+ 10375n {vid} 10380n {-vid} 10875n {-vid} 10880n {vid} 11375n {vid} 11380n {-vid})

* WAKE-UPS
* en just after a phi1 edge (540 ns), just before one (4980 ns), and after a 100 ns low
* pulse while running (7050 to 7150 ns)
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
ven en_src 0 pwl(0 0 540n 0 541n {vddd} 3100n {vddd} 3101n 0 4980n 0 4981n {vddd}
+ 7050n {vddd} 7051n 0 7150n 0 7151n {vddd})

.csparam stop_time=12u
.include $ROOT/benches/stage_record.inc
.end
