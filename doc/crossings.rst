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
switch_ron, phase, caps, ota_ac, boost_loop, loop, stage and stage4, on the extracted core,
run whole after the bias change of the common-mode issue. Every binding row of the
specification and every row of the project's own configuration that these testbenches print
was met at every crossing, except the gain-4 gain at ff_hot_low (next section). The stretch OTA
gain of 60 dB was missed at ff_hot_low (59.4 dB), and the supply current at ff_hot_low (312 uA)
is over the limit of a row that applies at tt only and is given for information.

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
     - 61.1
     - 86.9 / 84.4
     - 80.3
     - 1.9931
     - 77.9
     - 0
     - 0.47
     - 338
   * - ff_cold_high
     - 65.9
     - 86.6 / 86.7
     - 79.6
     - 1.9968
     - 58.8
     - 0
     - 0.67
     - 240
   * - ff_hot_low
     - 59.4 (stretch missed)
     - 86.3 / 86.5
     - 80.2
     - 1.9885
     - 64.7
     - 0.00003
     - 0.35
     - 288
   * - ss_cold_bcs
     - 63.7
     - 87.4 / 80.8
     - 80.5
     - 1.9958
     - 69.3
     - 0
     - 0.48
     - 286
   * - ff_hot_wcs
     - 62.5
     - 86.3 / 85.5
     - 78.4
     - 1.9947
     - 70.3
     - 0.0001
     - 0.32
     - 294
   * - tt_bcs
     - 63.5
     - 86.6 / 86.4
     - 80.1
     - 1.9956
     - 60.9
     - 0
     - 0.62
     - 272
   * - tt_wcs
     - 64.7
     - 86.7 / 85.5
     - 79.4
     - 1.9965
     - 72.4
     - 0
     - 0.54
     - 294
   * - tt_vdda_low
     - 63.0
     - 86.6 / 86.5
     - 80.1
     - 1.9952
     - 68.5
     - 0
     - 0.54
     - 299
   * - tt_vddd_low
     - 65.1
     - 86.7 / 85.6
     - 79.4
     - 1.9966
     - 64.7
     - 0
     - 0.61
     - 271

The common-mode error is the larger of cm_error and wake_first_cm_error. At every crossing
ready came 1220 ns after en in the worst wake-up, the first output was within 0.0011 % of the
output two amplify phases later, and the bias's ramp error was under 0.0001 %. The bias start
is longest at ss_hot_low (338 ns, against 238 ns before the bias change), where the start-up's
recovery is slowest (the bias note). The switches'
peak on-resistance at vcm was largest at ss_cold_bcs (4.1 kohm, against a budget of 20 kohm),
the phase drivers' p1d delay lay between 2.04 and 3.64 ns with no missed edge or glitch on the gain phases, and the gain capacitors
kept a ratio of 1.000 on both sides.

The lowest OTA gain and stage gain are both at ff_hot_low, where the output stack cannot hold
every device in saturation at full swing (design review, B3 and G2). The gain there is 1.9885,
within the row but 0.6 % low (1.9894 before the bias change and 1.9929 before the OTA's sinks
were changed), and the OTA gain is 59.4 dB against 61.4 dB. The likely cause is the shorter sinks (7/1.4 um against
10/2 um) and their lower output resistance, which was not measured on its own. At a gain of 4
the loop-gain error doubles, and this crossing is where the second gain setting misses (next
section). The first output's common
mode, which depends on the folding node through the precharge level, stays under 0.7 mV from
vcm at every crossing without mismatch.

The previous circuit (tail 80 uA, sinks of 10/2 um) was run at the same crossings with the OTA
and CMFB from their schematics (``make crossings CROSSING_VIEW=--schematic``) and extracted,
and met every row, the stretch gain included (lowest 61.4 dB at ff_hot_low). Its settling was
50.6 to 92.6 ns extracted, against 51.7 to 76.0 ns before the split, 55.4 to 80.5 ns with
the split array and its Cx switches, and 58.8 to 77.9 ns with the present bias.

Gain 4
------

``make crossings`` runs the gain-4 stage testbench (stage4) at the nine crossings as well. The
figures below are from ``signoff sim crossings/sagwake_crossings.toml stage4 --corner`` with
all nine crossings, the command that the target runs, on the extracted core with the split
array and the present bias. The first output was within 0.002 % of the output two amplify
phases later, ready came 1220 ns after en, and the output common mode stayed within 0.67 mV of
vcm at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (3.96 to 4.04)
     - Settling (ns)
     - Supply current (uA)
   * - ss_hot_low
     - 3.9726
     - 139.8
     - 227
   * - ff_cold_high
     - 3.9872
     - 102.6
     - 248
   * - ff_hot_low
     - 3.9561 (missed)
     - 117.5
     - 312
   * - ss_cold_bcs
     - 3.9832
     - 120.3
     - 201
   * - ff_hot_wcs
     - 3.9808
     - 126.9
     - 263
   * - tt_bcs
     - 3.9827
     - 109.3
     - 266
   * - tt_wcs
     - 3.9860
     - 128.0
     - 207
   * - tt_vdda_low
     - 3.9808
     - 122.3
     - 222
   * - tt_vddd_low
     - 3.9866
     - 115.3
     - 242

The gain at ff_hot_low is 3.9561, 0.0039 below its row, which is listed in signoff/pending. It was
3.9598 before the bias change of the common-mode issue. The earlier bias lost current as the
supply fell, about 2 % for 50 mV, and so ran the OTA lighter at 1.08 V. The present bias
follows the supply half as much and carries 312 uA at this crossing against 303 uA.
At a gain of 4 the feedback factor is 0.196, half that of gain 2, so the error from the OTA's
finite gain doubles, and at ff, 85 C and 1.08 V the OTA's gain at full swing is lowest (design
review B3, G2 and M2). The settling at gain 4 has the least margin at ss_cold (142.6 ns in CI,
147.7 ns before the bias change) and at ss_hot_low (139.8 ns, 144.5 ns before). Both figures move with the bias current, in opposite directions.
Three attempts, before the bias change, scaled the bias's three rppd resistors together, which
scales every current of the bias and the OTA, and were run on copies of the project with stage4
at ss_cold and ff_hot_low:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Resistors
     - Supply current at tt (uA)
     - Settling at ss_cold (ns)
     - Gain at ff_hot_low
   * - Design before the bias change
     - as drawn in the schematic then
     - 236
     - 147.7
     - 3.9598
   * - 1
     - 0.93 times
     - 254
     - 140.5
     - not run
   * - 2
     - 0.88 times
     - 271
     - 134.7
     - 3.9536
   * - 3
     - 1.06 times
     - not run
     - 153.8 (missed)
     - 3.9621

More current takes every vdsat up and the OTA's gain at ff_hot_low down, and less current
loses the settling at the slow corner, so no bias current meets both. Attempt 2 kept bias_start
at 172 to 215 ns. The bias change of the common-mode issue moved the two figures the same way
as attempt 2, to 142.6 ns and 3.9561, with less supply current at tt (233 against 236 uA).
The fix left for the crossing is in the OTA: a lower vdsat for the PMOS loads and cascodes (wider devices at the same current), as review case M2
proposes, which needs the drawn OTA redrawn and was not tried.
