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
switch_ron, phase, caps, ota_ac, boost_loop, loop and stage, on the extracted core. Every row of
the specification and of the project's own configuration that these testbenches print was met
at every crossing. The supply current row applies at tt only and is given for information.

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA gain (dB)
     - DM / CM phase margin (deg)
     - Boost phase margin (deg)
     - Stage gain
     - Settling (ns)
     - CM error, worst (mV)
     - Bias start (ns)
   * - ss_hot_low
     - 62.9
     - 87.7 / 75.2
     - 68.3
     - 1.9957
     - 72.4
     - 0.23
     - 260
   * - ff_cold_high
     - 67.7
     - 86.8 / 77.8
     - 67.1
     - 1.9977
     - 50.6
     - 0.25
     - 180
   * - ff_hot_low
     - 61.4
     - 85.9 / 76.3
     - 67.0
     - 1.9929
     - 64.9
     - 0.33
     - 204
   * - ss_cold_bcs
     - 65.4
     - 87.0 / 78.4
     - 68.4
     - 1.9971
     - 92.6
     - 0.65
     - 294
   * - ff_hot_wcs
     - 64.6
     - 86.4 / 75.9
     - 65.6
     - 1.9958
     - 71.0
     - 0.07
     - 209
   * - tt_bcs
     - 65.5
     - 86.9 / 77.3
     - 67.8
     - 1.9970
     - 52.6
     - 0.14
     - 206
   * - tt_wcs
     - 66.8
     - 87.3 / 76.4
     - 67.5
     - 1.9975
     - 66.1
     - 0.10
     - 224
   * - tt_vdda_low
     - 65.1
     - 86.8 / 77.4
     - 68.1
     - 1.9968
     - 73.2
     - 0.27
     - 235
   * - tt_vddd_low
     - 67.0
     - 87.4 / 76.4
     - 67.1
     - 1.9976
     - 51.1
     - 0.16
     - 201

The common-mode error is the larger of cm_error and wake_first_cm_error. At every crossing
ready came 1220 ns after en in the worst wake-up, the first output was within 0.0003 % of the
output two amplify phases later, and the bias's ramp error was under 0.0001 %. The switches'
peak on-resistance at vcm was largest at ss_cold_bcs (4.1 kohm, against a budget of 20 kohm),
the phase drivers' p1d delay lay between 2.05 and 3.64 ns, and the gain capacitors kept a ratio
of 1.000 on both sides.

The lowest OTA gain and stage gain are both at ff_hot_low, where the output stack cannot hold
every device in saturation at full swing (design review, B3). The gain there is 1.9929, within
the row. The sinks' folding node sits close to their triode edge at every corner (design
review, B1 and P5), and the first output's common mode, which depends on it through the
precharge level, stays under 0.7 mV from vcm at every crossing without mismatch.

A first run of the same crossings with the OTA and CMFB from their schematics
(``make crossings CROSSING_VIEW=--schematic``) also met every row. Its settling was 54 to 81 ns
and its lowest OTA gain 61.4 dB, at ff_hot_low.
