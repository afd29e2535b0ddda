* sagwake OTA internal swings in a full-scale amplify phase, stage on transistors
.include $ROOT/benches/stage_fixture.inc

.param vid=0.25

* INPUT
* One wake-up, then the input alternates every period, changing in the middle of phase 2. The
* measured amplify phase (3760 to 3990 ns) takes the output from -0.5 V to +0.5 V.
vin vid_src 0 pwl(0 {vid} 2875n {vid} 2880n {-vid} 3375n {-vid} 3380n {vid} 3875n {vid}
+ 3880n {-vid})
vgain4 gain4_src 0 0
vrst rst_src 0 pwl(0 0 100n 0 101n {vddd})
ven en_src 0 pwl(0 0 540n 0 541n {vddd})

.control
save v(outp) v(outn) v(vcm) v(xdut.vcmfb) v(xdut.xstage.xcore.xota.foldp) v(xdut.xstage.xcore.xota.foldn)
+ v(xdut.xstage.xcore.xota.boostp) v(xdut.xstage.xcore.xota.boostn)
+ v(xdut.xstage.xcore.xota.tail) v(xdut.vcmfb)
tran 0.1n 4u 0 1n uic

* AMPLIFY PHASE FROM -0.5 TO +0.5 V
let diff = v(outp) - v(outn)
let cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
meas tran final find diff at=3989n
meas tran peak max diff from=3760n to=3990n
meas tran cm_max_mv max cm_mv from=3760n to=3990n
meas tran cm_min_mv min cm_mv from=3760n to=3990n
* the outputs start from their phase 1 reset, so the step is the final value
let overshoot_pct = (peak - final)/final*100
echo "overshoot_pct = $&overshoot_pct"
let error = abs(diff - final)/final
meas tran settled when error=1e-3 cross=last from=3760n to=3989n
let settle_ns = (settled - 3760n)*1e9
echo "settle_ns = $&settle_ns"

* the step raises outp, so foldp takes the whole tail while foldn is starved
meas tran foldp_rest find v(xdut.xstage.xcore.xota.foldp) at=3759n
meas tran foldp_max max v(xdut.xstage.xcore.xota.foldp) from=3760n to=3990n
meas tran foldp_min min v(xdut.xstage.xcore.xota.foldp) from=3760n to=3990n
meas tran foldn_max max v(xdut.xstage.xcore.xota.foldn) from=3760n to=3990n
meas tran foldn_min min v(xdut.xstage.xcore.xota.foldn) from=3760n to=3990n
meas tran boostp_rest find v(xdut.xstage.xcore.xota.boostp) at=3759n
meas tran boostp_max max v(xdut.xstage.xcore.xota.boostp) from=3760n to=3990n
meas tran boostp_min min v(xdut.xstage.xcore.xota.boostp) from=3760n to=3990n
meas tran boostn_max max v(xdut.xstage.xcore.xota.boostn) from=3760n to=3990n
meas tran boostn_min min v(xdut.xstage.xcore.xota.boostn) from=3760n to=3990n
meas tran tail_max max v(xdut.xstage.xcore.xota.tail) from=3760n to=3990n
meas tran tail_min min v(xdut.xstage.xcore.xota.tail) from=3760n to=3990n
meas tran vcmfb_max max v(xdut.vcmfb) from=3760n to=3990n
meas tran vcmfb_min min v(xdut.vcmfb) from=3760n to=3990n

set wr_singlescale
set wr_vecnames
wrdata ota_swing.dat v(outp) v(outn) v(xdut.xstage.xcore.xota.foldp) v(xdut.xstage.xcore.xota.foldn)
+ v(xdut.xstage.xcore.xota.boostp) v(xdut.xstage.xcore.xota.boostn)
.endc
.end
