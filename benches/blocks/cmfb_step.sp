cmfb_step: sagwake output common mode after wake-up, 0.5 V differential output step in every amplify phase

.include $ROOT/spice/sagwake.spice
.include $ROOT/build/xschem/sagwake_core.spice

.include $ROOT/benches/stage_sources.inc

* INPUT
* 0.25 V differential, held, so that each amplify phase steps the outputs from vcm to 0.5 V differential
vin vid_src 0 0.25

* WAKE-UP
* pwr_en and pre rise together, and pre falls just after a phi1 rising edge, as from the sequencer.
* At ss_cold the operating point falls back to a transient one, so the stage starts powered
* down and the 1 us precharge resets every node that it may leave undefined.
ven en_src 0 pwl(0 0 20n 0 21n {vddd})
ren en_src pwr_en 50
venb enb_src 0 pwl(0 {vddd} 20n {vddd} 21n 0)
renb enb_src pwr_enb 50
vpre pre_src 0 pwl(0 0 20n 0 21n {vddd} 1011n {vddd} 1012n 0)
rpre pre_src pre 50

* STAGE AND LOADS
xphase vddd 0 phi1 phi2 pre 0 p1 p1b p1d p1db p2 p2b p2f p2fb p2s p2sb sagwake_phase
xstage vdda 0 inp inn outp outn vcm vgp vgn vcmfb p1 p1b p1d p1db p2 p2b p2f p2fb p2s p2sb pre pwr_en
+ pwr_enb sagwake_stage
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(outp) v(outn) v(vcm) v(vcmfb) v(xstage.vbn) v(p2)
tran 0.1n 5.5u 0 1n uic

let cm = (v(outp) + v(outn))/2 - v(vcm)
let vd = v(outp) - v(outn)
let cmfb = v(vcmfb) - v(xstage.vbn)

* END OF PHASES
* The first sample phase ends at 1240 ns and amplify phase k at 1490 ns + (k - 1) 500 ns.
let cm_sample = -1
let cm_first = -1
let cm_third = -1
let cm_ninth = -1
let cmfb_first = -1
let vd_first = -1
meas tran cm_sample find cm at=1238n
meas tran cm_first find cm at=1488n
meas tran cm_third find cm at=2488n
meas tran cm_ninth find cm at=5488n
meas tran cmfb_first find cmfb at=1488n
meas tran vd_first find vd at=1488n

* SLEWING
* The common mode is compared with its own value at the end of each amplify phase.
let half = vecmax(v(p2))/2
let peak = 0
let peak_ns = -1
let late = 0
let found = 0
let k = 1
while k <= 9
  let t_edge = -1
  meas tran t_edge when v(p2)=$&half rise=$&k
  let t_end = t_edge + 227n
  let t_late = t_edge + 50n
  let cm_end = -1
  let cm_late = -1
  meas tran cm_end find cm at=$&t_end
  meas tran cm_late find cm at=$&t_late
  if t_edge > 0
    let found = found + 1
  end
  let window = (time ge t_edge) & (time le t_end)
  let deviation = abs(cm - cm_end)*window
  let deviation_max = vecmax(deviation)
  if deviation_max > peak
    let peak = deviation_max
    let peak_ns = (vecmax(time*(deviation eq deviation_max)) - t_edge)*1e9
  end
  if abs(cm_late - cm_end) > late
    let late = abs(cm_late - cm_end)
  end
  let k = k + 1
end

if found = 9 & vd_first > 0.4 & peak_ns > 0
  let sample_cm_mv = cm_sample*1e3
  let first_cm_mv = cm_first*1e3
  let third_cm_mv = cm_third*1e3
  let ninth_cm_mv = cm_ninth*1e3
  let first_vcmfb_mv = cmfb_first*1e3
  let slew_cm_peak_mv = peak*1e3
  let slew_cm_50ns_mv = late*1e3
  echo "first_vd_v = $&vd_first"
  echo "first_vcmfb_mv = $&first_vcmfb_mv"
  echo "sample_cm_mv = $&sample_cm_mv"
  echo "first_cm_mv = $&first_cm_mv"
  echo "third_cm_mv = $&third_cm_mv"
  echo "ninth_cm_mv = $&ninth_cm_mv"
  echo "slew_cm_peak_mv = $&slew_cm_peak_mv"
  echo "slew_cm_peak_ns = $&peak_ns"
  echo "slew_cm_50ns_mv = $&slew_cm_50ns_mv"
else
  echo "error: cmfb_step measure missed its event"
end
.endc
.end
