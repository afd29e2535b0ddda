Common-mode and gain spread of a wake-up
========================================

The Senderowicz CMFB settles the output common mode where the charge on its capacitors
balances. In steady state the output sits at vcm plus the step from vbn, the precharge level,
to the vcmfb that balances the OTA's currents. Any mismatch between the PMOS sources, the
NMOS sinks and the bias replica that sets vbn moves that step, and it reaches the output whole.
The first output after a wake-up sees more: vcmfb starts at vbn, and the charge that the sink
gates take when vcmfb moves to its balanced value comes out of Cc and Cs, so the first output's
common mode is off by the step times (Cc + Cs + Cgate)/(Cc + Cs).

The offset testbench wakes the stage once at tt and holds +0.25 V differential through the
first amplify phase, then -0.25 V and +0.25 V for the next two. It prints the first output's
common mode against vcm, the third output's common mode against vcm, and the gain from the
second and third outputs, so that the offset drops out of it; the two outputs after that, at
zero input and at gain 2 and then gain 4, give the offset rows. Until the common-mode issue
the wake-up ran in a testbench of its own, wake_spread, which the attempts below name; the
two were made one run to save a 30-sample run in CI. ``signoff sim signoff/sagwake.toml offset
--corner tt`` on 30 samples (extracted core, the other cells from their schematics) gave an
offset sigma of 1.7273 mV at gain 2 and 1.7247 mV at gain 4 with the separate testbench and
1.7275 and 1.7247 mV with the merged one, whose spread rows matched the README's table from the
last CI run to the digits printed there. The rows wake_first_cm_spread, steady_cm_spread (both
within 15 mV of vcm) and gain_spread (1.98 to 2.02) are judged on 30 fixed-seed mismatch
samples at mean plus and minus three sigma.

Attempts
--------

Each attempt was run with ``signoff sim signoff/sagwake.toml wake_spread --samples N`` on the
schematics, attempts 1 and 2 on a copy of the project with the netlists edited by hand, before
the change went into the schematics.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Samples
     - First output, sigma and mean + 3 sigma (mV)
     - Third output, sigma and mean + 3 sigma (mV)
   * - 0
     - As landed: sinks 90 um on vbn and 40 um on vcmfb per side, Cc 200 fF, Cs 97 fF
     - 8
     - 6.09, 23.0 (missed)
     - 4.16, 15.9 (missed)
   * - 1
     - Cc 600 fF and Cs 200 fF, to shrink the divider against the sink gates
     - 8
     - 4.18, 16.0 (missed)
     - 3.53, 13.6
   * - 2
     - Attempt 1 with every sink on vcmfb, so that an error of vbn is no longer multiplied by
       the ratio of the whole sink gm to the vcmfb-driven share (3.25)
     - 8
     - 2.78, 10.6
     - 2.10, 8.1
   * - 3
     - Attempt 2 with the bias replica branch doubled (80 um sink, 40 uA), for matching and
       for the larger precharge load
     - 30
     - 2.02, 8.5
     - 1.53, 6.4
   * - 4
     - Attempt 3 with the OTA changed for its full-scale step (sinks at 1.25 times a 60 uA
       tail, 15 sink units of 5/1 um a side, Cc 123 fF, Cs 64 fF) and the bias replica branch
       back at four units
     - 30
     - 5.36, 16.3 (missed)
     - 3.47, 11.2
   * - 5
     - Attempt 4 with the replica branch at six units (30 um of 5/1 um sink)
     - 30
     - 4.49, 13.5
     - 2.90, 9.3
   * - 6
     - Attempt 4 with the replica branch at eight units (40 uA)
     - 30
     - 3.99, 11.8 (mean - 3 sigma -12.1)
     - 2.58, 8.2
   * - 7
     - Attempt 6 with sink units of 7/1.4 um in the OTA and the replica, for the offset
     - 30
     - 4.24, 12.5 (mean - 3 sigma -12.9)
     - 2.44, 7.6
   * - Design
     - Attempt 7, OTA and CMFB extracted, from ``signoff run signoff/sagwake.toml``
     - 30
     - 3.11, 10.3 (mean 1.02, mean - 3 sigma -8.3)
     - 1.80, 5.8 (mean 0.35, mean - 3 sigma -5.1)

Attempts 0 to 3 were run before the OTA was drawn, and give the upper bound only, which was
the one at risk. With the review's changes the mean moved from about +2.4 mV to -0.3 mV. The
sink gates on vcmfb then carried about 5 pF, which cost the following, each checked at the
three corners:

- The bias's vbn branch had to charge that load through the precharge switch. With the replica
  branch at 20 uA bias_start read 474 ns at ss_cold against 400 ns. Doubling the branch gave
  333 ns.
- With the stage powered down vcmfb had no DC path, and the stage testbench's operating point
  at ss_cold failed. The whole-stage testbenches now start from ramped supplies (the
  integration notes).
- Settling slowed from 53 to 61 ns at tt and from 50 to 115 ns at ss_cold, against 150 ns,
  with the larger Cc, the wider NMOS cascodes and the extracted core together.

Attempts 4 to 7 followed the change of the OTA for its full-scale step, which cut the gate
area on vcmfb to about 3 pF and Cc and Cs to 123 and 64 fF to speed up the settling (the OTA
note). With the replica branch at four units the first output's spread missed again. The
spread came back with the replica's area, and the design keeps eight replica units at 20 uA
more supply current. The gain spread was never near its limit (mean 1.9959, sigma 0.00067, 1.9945 to 1.9970 over the 30
samples of the design).

Second gain setting
-------------------

Splitting each side's array into Cs, Cf and Cx and adding the two Cx switches a side took the
first output's spread from 10.3 to 12.9 mV at three sigma (mean 0.29 mV, sigma 4.21 mV) and the
steady spread from 5.8 to 7.4 mV, with the same 30 seeds in ``signoff run
signoff/sagwake.toml`` on the extracted core. The gain stayed at a mean of 1.9958 with a sigma
of 0.00055. Both common-mode rows hold, and the common-mode issue that follows gain 4 is to
bring the first output back to 7.5 mV at three sigma.

The testbench wake_spread4 runs the same wake-up at gain 4 with 0.125 V of input. It has no
row and is run by hand, for the gain spread at gain 4 (design review G5). With
``signoff sim signoff/sagwake.toml wake_spread4 --corner tt --samples 30`` on the extracted
core the gain had a mean of 3.9837 and a sigma of 0.0016 (3.9790 to 3.9884 at three sigma,
against 3.96 to 4.04), and both common-mode figures matched those of gain 2 to within 0.02 mV,
since the common mode does not depend on the setting. The kit's cap_cmim model carries no
mismatch in these runs, so the gain spread is that of the OTA's gain alone.

Common mode under disturbance
-----------------------------

Between refreshes Cc, Cs and the sink gates on vcmfb form a divider, so any change of the
vcmfb that balances the OTA reaches the output common mode about four times over, and the
refresh works it off at about 30 % a period. Two figures show it: the first output's spread
above, and the supply-step testbench (the CMFB note), where a 50 mV step of vdda moved the
bias and with it the balanced vcmfb by 1.8 mV, and the next output's common mode by 7.8 mV at
tt. Our goals were 7.5 mV at three sigma for the first output and 5 mV for the supply step,
with the settling margins at both gains kept and no more supply current at tt.

Attempts 1 to 4 start from the design of the gain-4 issue and attempts 5 to 7 from attempt 4,
each with its figure, its run and its cost. Settling is that of gain 4 at ss_cold, the row with the least margin (147.7 ns against
150 on the extracted core). The schematic runs of the first output used ``signoff sim
signoff/sagwake.toml wake_spread --corner tt --samples 30 --schematic`` on a copy of the
project holding the variant, and the settling ``signoff sim signoff/sagwake.toml stage4
--corner ss_cold --schematic``. The supply-step figures come from ``signoff sim
signoff/sagwake.toml supply_step --corner tt``, on the extracted core unless marked, on such a
copy, and the kept design's from ``signoff run signoff/sagwake.toml``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - First output, sigma and 3 sigma (mV)
     - Supply step, next output (mV, tt)
     - Cost
   * - 0
     - As the gain-4 issue left it
     - 4.21, 12.9 (extracted)
     - 7.8 (extracted)
     - 
   * - 1
     - Cc and Cs at 11 and 8 um (about 1.5 times)
     - not run on this bias
     - 6.3, against 8.4 on the schematics
     - settling 142.4 to 150.5 ns on the schematics, a miss
   * - 2
     - Cc and Cs at 12.7 and 9.2 um (about 2 times)
     - 8.8 on the schematics, from design review case M1
     - 5.2 on the schematics, from design review case M1
     - settling 142.4 to 158.5 ns on the schematics
   * - 3
     - The bias's mirror under a cascode on vbnc, all three units of 5/6 um (the bias note)
     - not run
     - 1.1 (extracted)
     - bias_start 511 ns at ss_cold against 400, rejected
   * - 4
     - One of the three mirror units under the cascode (kept)
     - 4.18, 12.8 (extracted)
     - 3.5 (extracted)
     - settling 142.6 ns, bias_start 310 ns at ss_cold, supply 232.9 uA at tt
   * - 5
     - Attempt 4 with Cc and Cs at 10 and 7.3 um (about 1.25 times)
     - 3.45, 10.6 on the schematics, against 3.92, 12.2 for attempt 4
     - not run
     - settling 137.5 to 141.4 ns on the schematics
   * - 6
     - Attempt 4 with Cc and Cs at 11 and 8 um
     - 3.11, 9.5 on the schematics
     - not run
     - settling 137.5 to 145.5 ns on the schematics, about 150 ns extracted
   * - 7
     - Attempt 4 with the bias replica sink at four times the area (8 units of 14/2.8 um)
     - not run
     - not run
     - vcmfb - vbn at balance 36.5, 41.7 and 31.0 mV at tt, ss_cold and ff_hot (cm_loop,
       schematics), against -0.01 to -0.05 mV, rejected

The supply step is mended at its cause. The bias followed the supply through the drain of its
mirror's output units, and with one of three units under a cascode it follows it half as much
(bias_psr in the bias note), so the balanced vcmfb moves by 0.9 mV instead of 1.8 mV. The
supply-step rows hold at 3.3 to 4.6 mV at every corner and both gains (``signoff run
signoff/sagwake.toml``), within the goal of 5 mV. The bias also carries a little more current at
ss_cold, so the gain-4 settling there improved from 147.7 to 142.6 ns. The offset and noise
with the kept bias are in the README (offset sigma 1.73 mV, noise 277 uV at tt).

The first output's spread is not mended, and its goal stays open in signoff/pending. It is set
by the replica's mismatch against the OTA (the replica's eight sink units carry most of it)
times the divider. The replica's area can only grow with its current, since a larger unit at
the same W/L balances 31 to 42 mV away (attempt 7), and the supply current may not rise. More
Cc and Cs shrink the divider but load the outputs: attempt 5 spends 4 ns of the 5 ns that
attempt 4 won at ss_cold for 10.6 mV, and attempt 6 would miss the settling row. We keep the
won margin for the leaf cells' parasitics in the next issue, and the first output stays at
12.8 mV at three sigma against its 15 mV row. A precharge that ends with vcmfb at its balanced
value needs a source at that value while the outputs are held at vcm, which here is the
replica itself, and the refresh cannot work off the error before the first output inside the
2 us wake-up.

Leaf cells drawn
----------------

With the switch, the array, the bias and the phase drivers drawn and extracted as well, the
same 30 seeds in ``signoff run signoff/sagwake.toml`` (CI of the leaf-cell change) gave a first
output at a mean of -0.85 mV and a sigma of 4.51 mV (-14.39 to 12.70 mV at three sigma) and a
steady output at -0.74 and 2.62 mV (-8.60 to 7.11 mV), against 0.26 and 4.18 mV and -0.05 and
2.45 mV with the core alone. The gain had a mean of 1.9960 and a sigma of 0.00043. The
extraction splits the bias, the switches and the phase drivers into their drawn fingers, and
each finger takes a mismatch draw of its own, so a seed no longer draws the same offsets. A
sigma from 30 samples is itself uncertain by about 13 %, so the change is within what the
sampling alone would give. Both common-mode rows still hold, the first with 0.6 mV to spare.
