Crossings
=========

The three corners of the specification (tt, ss_cold and ff_hot) are judged in CI. Outside CI
we run each block's shortest testbench, and the whole stage, at the crossings that the
specification's ranges allow. The corners are kept in crossings/sagwake_crossings.toml, which
includes the models configuration and so simulates the six drawn leaf cells extracted.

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
switch_ron, phase, caps, ota_ac, boost_loop, loop, stage and stage4, with the six leaf cells
extracted, run whole on the leaf-cell change (``make crossings CROSSING_JOBS=6``). Every binding row of the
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
     - 61.0
     - 86.9 / 84.7
     - 80.3
     - 1.9929
     - 130.1
     - 0
     - 0.43
     - 353
   * - ff_cold_high
     - 65.9
     - 86.7 / 86.8
     - 79.6
     - 1.9967
     - 128.1
     - 0
     - 0.69
     - 246
   * - ff_hot_low
     - 59.4 (stretch missed)
     - 86.4 / 86.6
     - 80.2
     - 1.9884
     - 128.9
     - 0.00004
     - 0.35
     - 301
   * - ss_cold_bcs
     - 63.7
     - 86.9 / 81.2
     - 80.5
     - 1.9957
     - 123.0
     - 0
     - 0.55
     - 298
   * - ff_hot_wcs
     - 62.5
     - 86.4 / 85.6
     - 78.4
     - 1.9948
     - 130.1
     - 0.0001
     - 0.35
     - 302
   * - tt_bcs
     - 63.5
     - 86.7 / 86.6
     - 80.1
     - 1.9955
     - 128.5
     - 0
     - 0.63
     - 282
   * - tt_wcs
     - 64.7
     - 86.8 / 85.7
     - 79.4
     - 1.9964
     - 130.1
     - 0
     - 0.54
     - 302
   * - tt_vdda_low
     - 63.0
     - 86.7 / 86.6
     - 80.1
     - 1.9950
     - 130.0
     - 0
     - 0.67
     - 309
   * - tt_vddd_low
     - 65.1
     - 86.8 / 85.8
     - 79.4
     - 1.9965
     - 128.8
     - 0
     - 0.60
     - 279

The common-mode error is the larger of cm_error and wake_first_cm_error. At every crossing
ready came 1220 ns after en in the worst wake-up, the first output was within 0.0012 % of the
output two amplify phases later, and the bias's ramp error was under 0.0001 %. The bias start
is longest at ss_hot_low (353 ns, against 338 ns before the bias was drawn and 238 ns before
the bias change), where the start-up's recovery is slowest (the bias note). The switches' peak
on-resistance at vcm was largest at ss_cold_bcs (4.1 kohm, against the cell's row of 5 kohm and
the plan's 20 kohm), the phase drivers' p1d delay lay between 1.69 and 3.08 ns with the
non-overlap at least 16.72 ns against 16 ns and no missed edge or glitch on the gain phases,
and the gain capacitors kept their ratios within 0.0054 % of 2 and 4 on both sides. The
settling at gain 2 is the output's return into its band after the testbench's next input edge
at every crossing (the datasheet), 123.0 to 130.1 ns.

The lowest OTA gain and stage gain are both at ff_hot_low, where the output stack cannot hold
every device in saturation at full swing (design review, B3 and G2). The gain there is 1.9884,
within the row but 0.6 % low (1.9885 with the core alone extracted, 1.9894 before the bias
change and 1.9929 before the OTA's sinks were changed), and the OTA gain is 59.4 dB against 61.4 dB. The likely cause is the shorter sinks (7/1.4 um against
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
all nine crossings, the command that the target runs, with the six leaf cells extracted. The
first output was within 0.0023 % of the output two amplify phases later, ready came 1220 ns
after en, and the output common mode stayed within 0.70 mV of vcm at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (3.96 to 4.04)
     - Settling (ns)
     - Supply current (uA)
   * - ss_hot_low
     - 3.9721
     - 145.7
     - 228
   * - ff_cold_high
     - 3.9870
     - 122.1
     - 247
   * - ff_hot_low
     - 3.9556 (missed)
     - 129.0
     - 312
   * - ss_cold_bcs
     - 3.9830
     - 123.7
     - 200
   * - ff_hot_wcs
     - 3.9806
     - 135.4
     - 264
   * - tt_bcs
     - 3.9824
     - 124.6
     - 265
   * - tt_wcs
     - 3.9857
     - 136.4
     - 207
   * - tt_vdda_low
     - 3.9804
     - 133.0
     - 222
   * - tt_vddd_low
     - 3.9863
     - 127.4
     - 242

The gain at ff_hot_low is 3.9556, 0.0044 below its row, which is listed in signoff/pending. It was
3.9561 with the core alone extracted and 3.9598 before the bias change of the common-mode issue. The earlier bias lost current as the
supply fell, about 2 % for 50 mV, and so ran the OTA lighter at 1.08 V. The present bias
follows the supply half as much and carries 312 uA at this crossing against 303 uA.
At a gain of 4 the feedback factor is 0.196, half that of gain 2, so the error from the OTA's
finite gain doubles, and at ff, 85 C and 1.08 V the OTA's gain at full swing is lowest (design
review B3, G2 and M2). The settling at gain 4 has the least margin at ss_cold (145.9 ns in CI with the leaf cells
extracted, 142.6 ns with the core alone, 147.7 ns before the bias change) and at ss_hot_low
(145.7 ns, 139.8 ns with the core alone, 144.5 ns before the bias change). Both figures move with the bias current, in opposite directions.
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
