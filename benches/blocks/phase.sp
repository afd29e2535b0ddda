* sagwake_phase testbench: phase delays, skews, edges, gain select and the p1d window
.csparam supply={vdd}

.include $ROOT/benches/blocks/phase_fixture.inc

.control
save v(phi1) v(phi2) v(g4) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2f) v(p2fb) v(p2s) v(p2sb) i(vddd)
* Steps of 100 ps at most: against 20 ps the delays and windows moved by 7 ps at most at every
* corner, at a fifth of the run time.
tran 5p 3850n 0 100p

let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let missed = 0

* normal cycles, one at each gain setting
let start_p1 = 500n
let start_p1d = 500n
let start_p2 = 500n
let start_p2f = 500n
let start_p2s = 2010n

* DELAYS
let p1_rise_ns = -1
let p1_fall_ns = -1
let p2_rise_ns = -1
let p2_fall_ns = -1
let p1d_rise_ns = -1
let p1d_fall_ns = -1
meas tran p1_rise_ns trig v(phi1) val=$&half rise=1 td=500n targ v(p1) val=$&half rise=1 td=500n > /dev/null
meas tran p1_fall_ns trig v(phi1) val=$&half fall=1 td=500n targ v(p1) val=$&half fall=1 td=500n > /dev/null
meas tran p2_rise_ns trig v(phi2) val=$&half rise=1 td=500n targ v(p2) val=$&half rise=1 td=500n > /dev/null
meas tran p2_fall_ns trig v(phi2) val=$&half fall=1 td=500n targ v(p2) val=$&half fall=1 td=500n > /dev/null
meas tran p1d_rise_ns trig v(p1) val=$&half rise=1 td=500n targ v(p1d) val=$&half rise=1 td=500n > /dev/null
meas tran p1d_fall_ns trig v(p1) val=$&half fall=1 td=500n targ v(p1d) val=$&half fall=1 td=500n > /dev/null
foreach phase p2f p2s
  let start = start_{$phase}
  let {$phase}_rise_ns = -1
  let {$phase}_fall_ns = -1
  meas tran {$phase}_rise_ns trig v(phi2) val=$&half rise=1 td=$&start targ v($phase) val=$&half rise=1 td=$&start > /dev/null
  meas tran {$phase}_fall_ns trig v(phi2) val=$&half fall=1 td=$&start targ v($phase) val=$&half fall=1 td=$&start > /dev/null
end
foreach delay p1_rise_ns p1_fall_ns p2_rise_ns p2_fall_ns p1d_rise_ns p1d_fall_ns p2f_rise_ns p2f_fall_ns p2s_rise_ns p2s_fall_ns
  if $delay < 0
    let missed = missed + 1
  end
end

* SKEW TO COMPLEMENT
* skew_max_ns covers p1, p1d and p2, and the two gain phases are given on their own
foreach phase p1 p1d p2 p2f p2s
  let start = start_{$phase}
  let skew_worst = 0
  let rise_at = -1
  let fall_at = -1
  meas tran rise_at when v($phase)=$&half rise=1 td=$&start > /dev/null
  meas tran fall_at when v({$phase}b)=$&half fall=1 td=$&start > /dev/null
  if rise_at < 0 | fall_at < 0
    let missed = missed + 1
  end
  let skew = abs(rise_at - fall_at)
  if skew > skew_worst
    let skew_worst = skew
  end
  let rise_at = -1
  let fall_at = -1
  meas tran fall_at when v($phase)=$&half fall=1 td=$&start > /dev/null
  meas tran rise_at when v({$phase}b)=$&half rise=1 td=$&start > /dev/null
  if rise_at < 0 | fall_at < 0
    let missed = missed + 1
  end
  let skew = abs(rise_at - fall_at)
  if skew > skew_worst
    let skew_worst = skew
  end
  let {$phase}_skew_ns = skew_worst
end
let skew_max_ns = max(max(p1_skew_ns, p1d_skew_ns), p2_skew_ns)

* 10 TO 90 % EDGES, ALL TEN OUTPUTS
let edge_max_ns = 0
foreach phase p1 p1d p2 p2f p2s
  let start = start_{$phase}
  set complement = "{$phase}b"
  foreach output $phase $complement
    let edge_rise = -1
    let edge_fall = -1
    meas tran edge_rise trig v($output) val=$&low rise=1 td=$&start targ v($output) val=$&high rise=1 td=$&start > /dev/null
    meas tran edge_fall trig v($output) val=$&high fall=1 td=$&start targ v($output) val=$&low fall=1 td=$&start > /dev/null
    if edge_rise < 0 | edge_fall < 0
      let missed = missed + 1
    end
    if edge_rise > edge_max_ns
      let edge_max_ns = edge_rise
    end
    if edge_fall > edge_max_ns
      let edge_max_ns = edge_fall
    end
  end
end

* NON-OVERLAP AT 10 %
* normal cycles, then each pre edge in phi2 with the gain phase that g4 selects there
let window_ns = -1
let window_p2f_ns = -1
let window_p2s_ns = -1
let pre_rise_gap_ns = -1
let pre_rise_gap_p2s_ns = -1
let pre_rise_gap_p2f_ns = -1
let pre_fall_gap_ns = -1
let pre_fall_gap_p2f_ns = -1
let pre_fall_gap_p2s_ns = -1
meas tran window_ns trig v(p1d) val=$&low fall=1 td=500n targ v(p2) val=$&low rise=1 td=500n > /dev/null
meas tran window_p2f_ns trig v(p1d) val=$&low fall=1 td=500n targ v(p2f) val=$&low rise=1 td=500n > /dev/null
meas tran window_p2s_ns trig v(p1d) val=$&low fall=1 td=2010n targ v(p2s) val=$&low rise=1 td=2010n > /dev/null
meas tran pre_rise_gap_ns trig v(p2) val=$&low fall=1 td=1400n targ v(p1) val=$&low rise=1 td=1400n > /dev/null
meas tran pre_rise_gap_p2s_ns trig v(p2s) val=$&low fall=1 td=1400n targ v(p1) val=$&low rise=1 td=1400n > /dev/null
meas tran pre_rise_gap_p2f_ns trig v(p2f) val=$&low fall=1 td=3400n targ v(p1) val=$&low rise=1 td=3400n > /dev/null
meas tran pre_fall_gap_ns trig v(p1d) val=$&low fall=1 td=2800n targ v(p2) val=$&low rise=1 td=2800n > /dev/null
meas tran pre_fall_gap_p2f_ns trig v(p1d) val=$&low fall=1 td=2800n targ v(p2f) val=$&low rise=1 td=2800n > /dev/null
meas tran pre_fall_gap_p2s_ns trig v(p1d) val=$&low fall=1 td=3800n targ v(p2s) val=$&low rise=1 td=3800n > /dev/null
foreach gap window_ns window_p2f_ns window_p2s_ns pre_rise_gap_ns pre_rise_gap_p2s_ns pre_rise_gap_p2f_ns pre_fall_gap_ns pre_fall_gap_p2f_ns pre_fall_gap_p2s_ns
  if $gap < 0
    let missed = missed + 1
  end
end

* GAIN PHASE THAT G4 DOES NOT SELECT
* Any excursion above 10 % counts as a miss.
meas tran p2f_off_peak_1 max v(p2f) from=1022n to=2523n > /dev/null
meas tran p2f_off_peak_2 max v(p2f) from=3522n to=3850n > /dev/null
meas tran p2s_off_peak_1 max v(p2s) from=10n to=1023n > /dev/null
meas tran p2s_off_peak_2 max v(p2s) from=2522n to=3523n > /dev/null
meas tran p2fb_off_dip_1 min v(p2fb) from=1022n to=2523n > /dev/null
meas tran p2fb_off_dip_2 min v(p2fb) from=3522n to=3850n > /dev/null
meas tran p2sb_off_dip_1 min v(p2sb) from=10n to=1023n > /dev/null
meas tran p2sb_off_dip_2 min v(p2sb) from=2522n to=3523n > /dev/null
let off_peak = max(max(p2f_off_peak_1, p2f_off_peak_2), max(p2s_off_peak_1, p2s_off_peak_2))
let off_dip = min(min(p2fb_off_dip_1, p2fb_off_dip_2), min(p2sb_off_dip_1, p2sb_off_dip_2))
if off_peak > low | off_dip < high
  let missed = missed + 1
end
let unselected_glitch_uv = 1e6*max(off_peak, supply - off_dip)

* P2 ACROSS PRE EDGES IN PHASE 1
meas tran p2_peak_fall max v(p2) from=2010n to=2100n > /dev/null
meas tran p2_peak_rise max v(p2) from=2590n to=2700n > /dev/null
let p2_glitch_uv = 1e6*max(p2_peak_fall, p2_peak_rise)

* SUPPLY CURRENT
let idd = -i(vddd)
meas tran idd_avg avg idd from=520n to=1020n > /dev/null
meas tran idd_peak max idd from=10n to=3850n > /dev/null
let idd_ua = idd_avg*1e6
let idd_peak_ma = idd_peak*1e3

if missed > 0
  echo "error: phase missed $&missed events"
  quit 1
end
foreach time p1_rise_ns p1_fall_ns p2_rise_ns p2_fall_ns p1d_rise_ns p1d_fall_ns p2f_rise_ns p2f_fall_ns p2s_rise_ns p2s_fall_ns skew_max_ns p2f_skew_ns p2s_skew_ns edge_max_ns window_ns window_p2f_ns window_p2s_ns pre_rise_gap_ns pre_rise_gap_p2s_ns pre_rise_gap_p2f_ns pre_fall_gap_ns pre_fall_gap_p2f_ns pre_fall_gap_p2s_ns
  let $time = $time*1e9
end
echo "p1_rise_ns = $&p1_rise_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "p2_rise_ns = $&p2_rise_ns"
echo "p2_fall_ns = $&p2_fall_ns"
echo "p1d_rise_ns = $&p1d_rise_ns"
echo "p1d_fall_ns = $&p1d_fall_ns"
echo "p2f_rise_ns = $&p2f_rise_ns"
echo "p2f_fall_ns = $&p2f_fall_ns"
echo "p2s_rise_ns = $&p2s_rise_ns"
echo "p2s_fall_ns = $&p2s_fall_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "p2f_skew_ns = $&p2f_skew_ns"
echo "p2s_skew_ns = $&p2s_skew_ns"
echo "edge_max_ns = $&edge_max_ns"
let window_min_ns = min(window_ns, min(window_p2f_ns, window_p2s_ns))
echo "window_min_ns = $&window_min_ns"
echo "window_ns = $&window_ns"
echo "window_p2f_ns = $&window_p2f_ns"
echo "window_p2s_ns = $&window_p2s_ns"
echo "pre_rise_gap_ns = $&pre_rise_gap_ns"
echo "pre_rise_gap_p2s_ns = $&pre_rise_gap_p2s_ns"
echo "pre_rise_gap_p2f_ns = $&pre_rise_gap_p2f_ns"
echo "pre_fall_gap_ns = $&pre_fall_gap_ns"
echo "pre_fall_gap_p2f_ns = $&pre_fall_gap_p2f_ns"
echo "pre_fall_gap_p2s_ns = $&pre_fall_gap_p2s_ns"
echo "unselected_glitch_uv = $&unselected_glitch_uv"
echo "p2_glitch_uv = $&p2_glitch_uv"
echo "idd_ua = $&idd_ua"
echo "idd_peak_ma = $&idd_peak_ma"
.endc
.end
