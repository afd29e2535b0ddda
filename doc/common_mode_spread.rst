Common-mode and gain spread of a wake-up
========================================

The Senderowicz CMFB settles the output common mode where the charge on its capacitors
balances. In steady state the output sits at vcm plus the step from vbn, the precharge level,
to the vcmfb that balances the OTA's currents. Any mismatch between the PMOS sources, the
NMOS sinks and the bias replica that sets vbn moves that step, and it reaches the output whole.
The first output after a wake-up sees more: vcmfb starts at vbn, and the charge that the sink
gates take when vcmfb moves to its balanced value comes out of Cc and Cs, so the first output's
common mode is off by the step times (Cc + Cs + Cgate)/(Cc + Cs).

The testbench wake_spread wakes the stage once at tt and holds +0.25 V differential through
the first amplify phase, then -0.25 V and +0.25 V for the next two. It prints the first
output's common mode against vcm, the third output's common mode against vcm, and the gain
from the second and third outputs, so that the offset drops out of it. The rows
wake_first_cm_spread, steady_cm_spread (both within 15 mV of vcm) and gain_spread (1.98 to
2.02) are judged on 30 fixed-seed mismatch samples at mean plus and minus three sigma.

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
