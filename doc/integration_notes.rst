Integration notes
=================

These are the design failures met while putting the stage and its testbenches together, each
with its cause and fix. The block notes keep the failures met inside each cell.

Transient stopped at clock edges
--------------------------------

The stage testbench stopped with "timestep too small, trouble with node vdda" at a phi1 or phi2
edge, at a different edge from one run to the next (4.01 us, 8.26 us and 8.51 us at tt), and 12
of the 30 mismatch samples of the offset testbench stopped the same way. Shorter maximum steps
only moved the failure. Gear integration with the default truncation tolerance takes steps
across the switching edges that Newton cannot close. We set ``trtol=1`` in the ``[spice]``
options of the configuration, which tightens the local truncation control, and gave the bench
supplies their decoupling (100 pF behind 0.5 ohm). All 30 offset samples and the stage
testbench at the three corners then ran to the end. The stage transient takes about 75 s at tt
instead of 40 s.

Amplify-phase fixture stopped at its first point
------------------------------------------------

The first version of the frozen fixture kept copy b powered during the transient of copy a.
Its 1 GH inductors then carried the currents of its first operating point, taken with the DC
sources at 0 V, and the transient stopped at its first point. Copy b's supplies are now copies
of copy a's sources at gain 0 until the transient is over, and the control section switches
them on together with the measured DC.

.noise wrote nothing
--------------------

The noise testbench first aborted because the source named as the noise input had no AC value,
and then wrote no noise data because the save list of the transient also applied to .noise.
The input source now has an AC value of 0, and the save list is cleared before .noise.

Sequencer net typed out as ground
---------------------------------

Yosys names a constant net ``_0_``, which the first typing script stripped to ``0``, so the
first synchroniser flop had its D input on ground and never set. Names that do not start with a
letter now get a prefix.

Operating point of the stage testbench
--------------------------------------

At 0 s the stage is powered down and phase 1 is not yet asserted, so the OTA outputs, its
inputs, the capacitor bottom plates and vcmfb reach the rest of the circuit only through
capacitors. ngspice's operating point then falls back to its transient method, and signoff
notes that a node may float. Every such node is set before the first wake-up at 540 ns (the
inputs and outputs by each phase 1, vcmfb by the precharge), and the sequencer's flops are
held cleared by rst_n and en, so no figure depends on that first point. The testbenches no
longer take this operating point (next section).

Operating point at ss_cold with every sink on vcmfb
---------------------------------------------------

Once every sink was on vcmfb, the stage testbench stopped at ss_cold before its first point:
gmin stepping, source stepping and the transient fallback all failed ("timestep too small,
trouble with node vdda"). With the stage powered down vcmfb reaches the rest of the circuit
only through capacitors and switches that are off. The sinks on vbn had been held off by the
bias's power-down, but with every sink on vcmfb their state was left to gmin.

A first fix held vcmfb at vss through an NMOS (1/0.5 um) gated by pwr_enb. That ran on the
schematics but failed again with the extracted core, and its leakage at 85 C cost 7 mV of
output common mode (design review, B4). It was removed. The testbenches that run the whole
stage (stage, offset, powerdown, wake_spread and cmfb_step; wake_spread is now part of
offset) now ramp vdda, vddd and vcm from 0 V over 10 ns and start their transient there with
``uic``, which is a real power-up and needs no operating point. The sequencer's flops are cleared by en, which is low at 0 s. The
stage testbench then ran at the three corners with the extracted core.

Run time with every leaf cell extracted
---------------------------------------

With the switch, the array, the bias and the phase drivers extracted as well as the core,
``signoff run signoff/sagwake.toml`` took 33.7 min and 197 core-minutes on this machine
(against 21.3 min and 144 core-minutes with the core alone), which would have put CI past its
30 minutes. The extracted switch has four PMOS devices where the schematic has one, the bias
and the phase drivers are split into their drawn fingers, and each cell brings a few hundred
coupling capacitors. Three testbench settings were changed, each checked against the earlier
setting on the extracted stage at tt:

- The stage testbenches (stage, stage4, mode, offset, supply_step, supply_step4 and the model's
  transistor run) take steps of 4 ns at most instead of 2 ns. The stage testbench gave the
  same gain and ready time, settle_ns 129.32 against 129.30 ns and the first output's error
  0.00021 against 0.00022 %, at 12 % less run time.
- The operating-point transient of the amplify-phase testbenches (ota_ac, loop, loop4, noise,
  psrr, boost_loop and the model's OTA run) takes steps of 2 ns at most instead of 1 ns. ota_ac
  gave the same gain and unity-gain frequency to the digits printed, at 21 % less run time.
- The phase drivers' testbench takes steps of 100 ps at most instead of 20 ps (the phase note).

``make check`` runs the six cells' own configurations one after another beside the stage's,
and prints their reports after it.
