Crossings
=========

The three corners of the specification (tt, ss_cold and ff_hot) are judged in CI. Outside CI
we run each block's shortest testbench, and the whole stage, at the crossings that the
specification's ranges allow. The corners are kept in crossings/sagwake_crossings.toml, which
includes the models configuration and so simulates the extracted core with the other cells
from their schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdda, vddd (V)
     - Temperature (C)
     - Passives
   * - ss_hot_low
     - ss
     - 1.08, 1.08
     - 85
     - wcs
   * - ff_cold_high
     - ff
     - 1.32, 1.32
     - -20
     - bcs
   * - ff_hot_low
     - ff
     - 1.08, 1.08
     - 85
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08, 1.08
     - -20
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32, 1.32
     - 85
     - wcs
   * - tt_bcs, tt_wcs
     - tt
     - 1.2, 1.2
     - 27
     - bcs, wcs
   * - tt_vdda_low
     - tt
     - 1.08, 1.32
     - 27
     - typical
   * - tt_vddd_low
     - tt
     - 1.32, 1.08
     - 27
     - typical

Results
-------

Every figure below is from ``make crossings``, which runs ``signoff sim
crossings/sagwake_crossings.toml BENCH --corner`` with all nine crossings for bias_start,
switch_ron, phase, caps, ota_ac, boost_loop, loop and stage, on the extracted core. Every
binding row of the specification and every row of the project's own configuration that these
testbenches print was met at every crossing. Two rows were missed, and make crossings ended with
an error for them: the stretch OTA gain of 60 dB at ff_hot_low (59.1 dB), and the supply
current at ff_hot_low (303 uA), a row that applies at tt only and is given for information.

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA gain (dB)
     - DM / CM phase margin (deg)
     - Boost phase margin (deg)
     - Stage gain
     - Settling (ns)
     - Overshoot (%)
     - CM error, worst (mV)
     - Bias start (ns)
   * - ss_hot_low
     - 60.3
     - 86.2 / 84.5
     - 80.4
     - 1.9934
     - 76.0
     - 0
     - 0.38
     - 238
   * - ff_cold_high
     - 65.2
     - 86.3 / 86.5
     - 79.6
     - 1.9965
     - 51.7
     - 0
     - 0.88
     - 163
   * - ff_hot_low
     - 59.1 (stretch missed)
     - 86.0 / 86.6
     - 80.3
     - 1.9895
     - 61.2
     - 0.0002
     - 0.26
     - 199
   * - ss_cold_bcs
     - 62.5
     - 85.2 / 81.1
     - 80.6
     - 1.9953
     - 69.3
     - 0
     - 0.57
     - 210
   * - ff_hot_wcs
     - 62.1
     - 86.0 / 85.3
     - 78.1
     - 1.9946
     - 62.4
     - 0.0002
     - 0.44
     - 191
   * - tt_bcs
     - 63.0
     - 86.2 / 86.4
     - 80.1
     - 1.9954
     - 57.1
     - 0
     - 0.56
     - 189
   * - tt_wcs
     - 64.2
     - 86.3 / 85.5
     - 79.4
     - 1.9963
     - 66.6
     - 0
     - 0.57
     - 202
   * - tt_vdda_low
     - 62.3
     - 86.3 / 86.5
     - 80.2
     - 1.9950
     - 65.8
     - 0
     - 0.66
     - 212
   * - tt_vddd_low
     - 64.6
     - 86.2 / 85.5
     - 79.3
     - 1.9964
     - 58.2
     - 0
     - 0.73
     - 182

The common-mode error is the larger of cm_error and wake_first_cm_error. At every crossing
ready came 1220 ns after en in the worst wake-up, the first output was within 0.0006 % of the
output two amplify phases later, and the bias's ramp error was under 0.0001 %. The switches'
peak on-resistance at vcm was largest at ss_cold_bcs (4.1 kohm, against a budget of 20 kohm),
the phase drivers' p1d delay lay between 2.05 and 3.64 ns, and the gain capacitors kept a ratio
of 1.000 on both sides.

The lowest OTA gain and stage gain are both at ff_hot_low, where the output stack cannot hold
every device in saturation at full swing (design review, B3 and G2). The gain there is 1.9895,
within the row but 0.5 % low, against 1.9929 before the OTA's sinks were changed, and the OTA
gain is 59.1 dB against 61.4 dB. The likely cause is the shorter sinks (7/1.4 um against
10/2 um) and their lower output resistance, which was not measured on its own. At a gain of 4
the loop-gain error doubles, so this crossing is where the second gain setting has the least
room (review case G2). The first output's common
mode, which depends on the folding node through the precharge level, stays under 0.9 mV from
vcm at every crossing without mismatch.

The previous circuit (tail 80 uA, sinks of 10/2 um) was run at the same crossings with the OTA
and CMFB from their schematics (``make crossings CROSSING_VIEW=--schematic``) and extracted,
and met every row, the stretch gain included (lowest 61.4 dB at ff_hot_low). Its settling was
50.6 to 92.6 ns extracted, against 51.7 to 76.0 ns now.
