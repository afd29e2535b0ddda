Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases through it. Each finding below changed the plan, and each is covered by a
testbench or a recorded run. Later cases, found on a second reading of the plan, are added at
the end. No limit of the specification was eased for any of them. R1 to R8 are the findings of the
first review, S1 and S2 the cases of the second reading, P1 to P5 the cases found on review of the
first landing, and B1 onwards those of the review of the regulated-cascode OTA, which worked
concrete cases through the specification and the circuit as built. G1 to G6 are cases of
the review of the work past the specification (margins at the slow corner, the second gain
setting, the remaining leaf cells), L1 and L2 those of the review of the last landing, and M1 and M2 the cases of the review of the common mode under disturbance.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The amplify-phase testbenches (ota_ac, loop, noise) have no DC path at the OTA inputs or
       at vcmfb. The operating point then lands where gmin puts it, the sinks turn off and the
       figures are taken on a saturated OTA.
     - high
     - Each testbench takes its DC from a transient of a clocked copy of the stage in the same
       deck and feeds it to the frozen copy through 1 GH inductors. The sequencer is left out.
     - ota_ac, loop and noise print the operating point they used and give no figure when the
       output common mode is more than 50 mV from vcm. Without the DC helpers
       (``make frozen-without-dc``, at tt) ota_ac and loop gave no figure, because the outputs
       sat at 1.16 V, 0.56 V above vcm, with the OTA inputs at 0.53 V. The model testbench
       takes the model's A0 and unity-gain frequency from ota_ac on this fixture, and its
       summing node and slew current from model_core, which adds a held copy to it.
   * - R2
     - Sinks sized for offset alone run at a vdsat near 0.27 V, which leaves them in triode at
       the folding node, costs about 30 dB of gain and moves the common mode.
     - high
     - Sinks at L 2 um sized for a vdsat near 0.1 V, with offset bought by area. vbn comes from
       a replica sink whose drain sits at the folding-node voltage, and vcmfb drives about a
       third of the sink current (now all of it, P5).
     - ota_gain and cm_error at every corner, offset_sigma from 30 mismatch samples, and the
       OTA operating-point table in the OTA note.
   * - R3
     - At W/L 20/1 and 20 uA the input pair's gm/Id is near 13, so the settling at ss_cold
       with wcs passives reaches 123 to 163 ns against 150 ns.
     - high
     - Pair W/L 30/0.5 at 40 uA each, tail 80 uA.
     - settling at every corner, and at the slow crossing ss_hot_low (ss, 85 C, 1.08 V) 72.4 ns
       on the extracted core (``make crossings``, the crossings note).
   * - R4
     - Two stacked devices at 80 mV of vdsat are below 4 kT/q, so at 1.08 V and 85 C the
       output stack leaves saturation at full swing.
     - high
     - Stack devices at an inversion coefficient of 0.3 or less, folding node at the sink's
       vdsat plus 30 mV.
     - gain and settling at full swing at every corner, and at the 1.08 V, 85 C crossings
       ss_hot_low and ff_hot_low a stage gain of 1.9957 and 1.9929 on the extracted core
       (``make crossings``, the crossings note). See also B3.
   * - R5
     - A short low pulse on en drops pwr_en but leaves the sequencer set, so ready returns at
       once with the bias restarting and the CMFB capacitors unprecharged.
     - high
     - en low or rst_n low clears every sequencer flop asynchronously, so any low pulse
       restarts the whole wake-up with precharge.
     - The stage testbench pulses en low for 100 ns while running and holds wake_time and
       wake_first_error on the wake-up that follows. The logic testbench (logic_bench) gives
       en low pulses of 1 ns to 1.2 us between and across phi1 edges, in precharge and while
       ready is high, and checks that each restarts the wake-up with precharge.
   * - R6
     - While pre is high vbn also charges vcmfb, the sink gates, Cc and Cs, so a bias tested
       alone hides a slow start.
     - medium
     - bias_start runs the bias with the real core as its load, phase 1 held and pre high.
     - bias_start and bias_ramp at every corner, and the stage testbench's wake-up just
       before a phi1 edge with wake_first_error.
   * - R7
     - ready rising on the phi1 edge that resets the output races the reset, so the first
       output a consumer latches is the second one.
     - medium
     - ready is registered on the phi2 rising edge of the first amplify phase.
     - wake_time and wake_first_error are taken at the phi2 falling edge of the phase in which
       ready rose. logic_bench checks that ready rises only on that phi2 edge, and the
       datasheet gives the sampling instant.
   * - R8
     - The wake-up text and table differed by one clock period, and a single flop on the
       asynchronous en could go metastable.
     - medium
     - A two-flop synchroniser on phi1 whose second stage releases pre at the second edge
       after en.
     - The stage testbench's wake-ups with en just after and just before a phi1 edge, at
       every corner.
   * - S1
     - Precharge leaves vcmfb at vbn, while balance may need it a few mV away. The first
       amplify phase must move it through the divider of Cc and Cs against the sink gates, so
       the first output's common mode can be 17 to 28 mV off while cm_error, taken in steady
       state, passes.
     - medium
     - cm_error also covers the first output of every wake-up. The OTA's folding nodes are
       held at a copy of the bias's replica sink drain, so balance needs vcmfb within about
       2 mV of vbn (the OTA note records a first cut whose first output was 77 mV low at
       ss_cold).
     - The project's own row wake_first_cm_error (at most 15 mV, at every corner) on the first
       output of each of the three wake-ups of the stage testbench, taken at full swing, and
       cm_error, which covers the same outputs.
   * - S2
     - wake_first_error had no stated reference. Compared with the end of its own phase, a
       first output that is flat but wrong, for instance with the stack out of saturation
       after a poor precharge, reads near 0%.
     - medium
     - The reference is the output two amplify phases later in the same wake-up, with the
       input held from the first sample until then.
     - wake_first_error at every corner, for each of the three wake-ups of the stage
       testbench.
   * - P1
     - ``.ci/run`` on a fresh machine, with a login shell's PATH and an empty HOME, stopped at
       ``pip install`` with ``externally-managed-environment``, because python3 is the
       system's there.
     - high
     - The Python packages (NumPy, pytest, KLayout's module) go into a venv under build/,
       which ``make venv`` creates, and the Makefile and the stage testbench's post script use
       it.
     - ``.ci/run`` on a fresh clone with ``env -i`` and the login PATH, as recorded in the
       README.
   * - P2
     - The OTA, bias, CMFB, switch and phase-driver schematics were typed out by Python
       scripts, so a change in xschem would be lost at the next run of the script.
     - medium
     - The scripts were deleted and the schematics are the maintained sources. The capacitor
       array keeps its short script (xschem/caps_sheet.py) beside its output.
     - Every netlist built by ``make netlists`` before and after the change compared equal byte
       for byte (``cmp``).
   * - P3
     - The OTA moved from a plain folded cascode to regulated cascodes, a change of
       architecture that had not been reviewed.
     - high
     - Reviewed as the plan was, with the cases B1 onwards.
     - See the B cases.
   * - P4
     - The boost loops are feedback amplifiers whose stability was not shown. The new
       testbench found 52.6 degrees at tt on the schematic.
     - high
     - A 97 fF capacitor on each boost output first brought the margin to 73 to 76 degrees,
       but it slowed the boost output in large steps, and the settling at ss_cold grew from 88
       to 130 ns with a 22 % overshoot. It was taken out again. The wider cascodes of B2 load
       the boost outputs with twice the gate, which gave 63.7 to 64.7 degrees on the schematic
       at the three corners.
     - boost_loop, Tian's probe at the n-side boost amplifier's output in the frozen amplify
       phase, with boostn split inside that corner's OTA netlist (extracted in CI), and the
       project's own row boost_phase_margin (at least 60 degrees) at every corner. settling
       at every corner.
   * - P5
     - The bias replica's folding node sits at 0.11 to 0.18 V, near the sink's triode edge,
       and vbn set the first output's common mode.
     - medium
     - Every sink is now on vcmfb, so vbn sets only the precharge level, and the replica
       branch is twice as large. The folding node itself was not raised (B1).
     - wake_first_cm_error and the stage's other rows at the crossings (``make crossings``,
       recorded in the crossings note), and the spread rows of the common-mode spread note.
   * - B1
     - The sinks M9 and M11 sat at or below their vdsat in the amplify phase (-2 mV at
       ss_cold, -9 mV at ff_hot and 1.08 V), because the replica cascode MB6 runs in triode
       and the boost amplifier held each folding node 11 mV below fref. The offset came from
       the mirror, whose output device MB4 sits at 0.46 V against 0.27 V on the diode MB5.
     - medium
     - MB5 is 10 % wider than MB4, which cancels the offset. The sink margin is then +7, +33
       and +16 mV at ss_cold, tt and ff_hot (ota_op, schematic). fref itself was not raised,
       because the bias's replica sink, which sets the precharge level vbn, must see the same
       drain voltage as the sinks.
     - The OTA operating-point table in the OTA note (``make ota-op``), ota_gain at every
       corner on the extracted core, and the crossings.
   * - B2
     - The boost input devices MB2 sat at the triode edge (-3 to +21 mV of margin), since
       the boost output must sit one cascode vgs above the folding node. The boost loop gain
       was only 18 to 21 dB, and the OTA gain fell to 58.5 dB at ff_hot and 1.08 V.
     - medium
     - M7 and M8 are twice as wide, so their vgs and with it the boost output are lower. MB2
       then has +31 to +41 mV at the three corners and the OTA gain is 63.6 to 66.8 dB (both
       schematic). A folded boost amplifier, which would remove the limit, was not adopted,
       because the gain rows now hold with margin.
     - ota_gain and ota_gain_stretch at every corner on the extracted core, boost_loop, which
       prints the boost loop's DC gain, the OTA operating-point table, and ota_ac at the
       crossings.
   * - B3
     - At 1.08 V and 85 C the output stack cannot hold every device in saturation at full
       swing. At vcm + 0.25 V the PMOS cascodes are 40 to 76 mV under their vdsat, and at
       vcm - 0.25 V the NMOS cascodes sit at theirs. The stage gain there compressed to
       1.9908 at full swing against 1.9936 at 0.05 V.
     - medium
     - None beyond B2, which lowers the NMOS cascodes' vdsat. The stack needs four saturation
       voltages plus 0.5 V of swing, which is more than 1.08 V at 85 C at any sizing that
       keeps the speed. The gain row holds there.
     - The stage testbench at the crossings ss_hot_low and ff_hot_low (``make crossings``),
       recorded in the crossings note.
   * - B4
     - The output common mode sat 10.7 mV from vcm at ff_hot and 1.08 V, and the same at zero
       swing, so the error was static.
     - medium
     - The cause was the power-down pull-down on vcmfb (see the integration notes), whose
       leakage at 85 C the switched-capacitor CMFB can only supply through a standing error
       of the leakage over f Cs. The pull-down was removed, and the stage testbench now starts
       from ramped supplies instead of an operating point. cm_error at ff_hot went from 10.7
       to 3.5 mV.
     - cm_error at every corner, and the stage testbench at the crossings.
   * - B5
     - settle_ns takes the end of its own amplify phase as the final value, so a slow tail
       that is still moving then reads short.
     - low
     - None. A tail that is still moving at the end of the phase shows in the gain row,
       whose outputs are taken at that instant, and in wake_first_error, which compares the
       first output with one two amplify phases later.
     - gain and wake_first_error at every corner.
   * - G1
     - A tail and sink segment switched in at gain 4 to speed its settling moves vcmfb against
       vbn, so the first output after a gain-4 wake-up or a gain change is 70 to 130 mV off in
       common mode, and a segment kept on vcmfb takes bias_start at ss_cold past 400 ns.
     - high
     - The bias does not switch with the setting, and no segment was added. With the array
       split and the Cx switches in, gain 4 settles in 117.2, 147.7 and 106.5 ns at tt,
       ss_cold and ff_hot (``signoff run signoff/sagwake.toml``, extracted core), within the
       row but short of the review's aim of about 125 ns at ss_cold. Three attempts at more
       OTA current, made by scaling the bias's three rppd resistors (stage4 at ss_cold and at
       the crossing ff_hot_low, schematics with the extracted core): 8 % more current gave
       140.5 ns, 15 % more (271 uA at tt) gave 134.7 ns but took the gain-4 gain at ff_hot_low
       from 3.9598 to 3.9536, and 6 % less met that gain (3.9621) at 153.8 ns. The current
       that helps the slow corner costs the fast, low-supply one (case M2), so the bias was
       left as it was (the crossings note). With every leaf cell drawn and extracted, the
       array's and switches' parasitics included, gain 4 settles in 145.9 ns at ss_cold
       (``signoff run signoff/sagwake.toml`` in CI of the leaf-cell change).
     - settling_gain4, wake_first_error_gain4 and wake_first_cm_error_gain4 at every corner,
       bias_start at every corner, supply_current_gain4 at tt. The first outputs after each
       wake-up at gain 4 are within 0.00018 % and 0.57 mV in common mode.
   * - G2
     - Raising the folding node to give every device 50 mV above its vdsat at vcm would push
       the output stack into triode at the 1.08 V, 85 C crossing, where every loop-gain error
       doubles at a gain of 4.
     - medium
     - The folding node stays at the replica's level. The OTA note gives the operating point
       of every device at vcm and at vcm plus and minus 0.25 V per side, at every corner, on
       the extracted OTA.
     - ``make ota-op`` (the OTA note), ota_gain and gain at every corner, and the stage at the
       crossings ss_hot_low and ff_hot_low (``make crossings``, the crossings note).
   * - G3
     - gain4 changing inside the g4 flop's setup and hold window at a phi1 edge resolves
       either way, so an output 480 ns later can be at gain 2 or 4 with ready high and nothing
       to tell the consumer which.
     - medium
     - g4 is registered again on phi2 rising into gain4_out, which gives the gain of the
       output taken at that phi2's falling edge.
     - The mode testbench changes gain4 in the middle of phase 1, in the middle of phase 2 and
       90 ps before two phi1 edges, and every output is checked against gain4_out and against
       the setting held at its phi1 edge (rows mode_wrong_gain, mode_ready_low,
       mode_output_error and mode_cm_error, met at every corner in ``signoff run
       signoff/sagwake.toml``). The logic testbench checks g4 and gain4_out at every edge
       against its own reference, with changes on, near and across the phi1 edges, and the
       planted fault that clocks g4 on phi2 fails it.
   * - G4
     - Bias start fits t0 + K/N in the vbn branch's units N, so a shorter start by widening
       that branch would cost 60 to 175 uA.
     - low
     - The precharge load on vbn was cut instead: the OTA's sink unit went from 10/2 to 7/1.4 um
       (294 against 520 um2 of gate on vcmfb) and Cc and Cs from 600 and 200 fF to 123 and
       64 fF. The multiplier's own start was cut too: its diode now carries three quarters of
       the core current (three units against one), which shortens the recovery of vbp from
       the start-up overshoot. The vbn branch stays at eight units for the replica's matching
       (the bias note).
     - bias_start and bias_ramp at every corner, supply_current at tt, the spread rows of
       wake_spread (now part of the offset testbench).
   * - G5
     - In the first array map every p-side unit lay on the outer ring and the n side in the
       centre, so no mirror maps one side onto the other and a radial gradient shifts the two
       half gains at gain 4 differently.
     - low
     - A map in which every capacitor of both settings is point-symmetric about the centre at
       the same mean squared distance from it (2.5 pitch squared), and the n side is the mirror
       image of the p side (the capacitor array note).
     - The caps testbench gives ideal gains of 2.000 and 4.000 on both sides at every corner
       from the schematic, where the kit's model has no mismatch or plate parasitics. The
       drawn array, extracted, gives ratios within 0.0053 % of 2 and 4 on both sides at every
       corner (row ratio_error of ``signoff run signoff/sagwake_caps.toml``, each capacitance
       taken into its own top plate). The stage gain from 30 mismatch samples at tt (testbench wake_spread4, by hand)
       lies within 3.9790 to 3.9884 at three sigma at gain 4, and 1.9942 to 1.9975 at gain 2
       (gain_spread), with no capacitor mismatch in the kit's model (the common-mode spread
       note).
   * - G6
     - Each sink carried 65 uA against the tail's 80 uA, so a full-scale step cut off one NMOS
       cascode, drove its boost amplifier to the rail, and left an overshoot of 10 % of the
       step with a 37 mV common-mode swing at ss_cold (2.2 % at tt). Settling took 115 ns
       there.
     - high
     - Each sink carries 1.25 times the tail (75 uA against 60 uA), with a wider pair for the
       smaller tail, so no cascode cuts off and the boost outputs move by tens of mV. With the
       smaller sink gates and CMFB capacitors of G4 the settling is 62, 83 and 54 ns at tt,
       ss_cold and ff_hot (``signoff run signoff/sagwake.toml``, extracted core).
     - settling and overshoot at every corner (the overshoot row holds the largest excursion
       past the final value to 1 % of the step), and the node swings before and after the
       fix from the ota_swing testbench in the OTA note.
   * - L1
     - signoff refuses a figure far inside its limit at every corner of a run as not measured
       (a suspected unit slip). A run of the stage at ss and 85 C was refused on cm_error_mv of
       0.23 mV and first_cm_error_mv of 0.12 mV against 15 mV, and the overshoot row reads 0
       on a clean response.
     - medium
     - The stage testbench lists cm_error_mv, first_cm_error_mv, first_error_pct and
       overshoot_pct in its as_printed setting, since a settled stage can honestly put them
       that far inside their limits.
     - the stage testbench in every run of signoff/sagwake.toml, and the stage at the
       crossings (``make crossings``).
   * - L2
     - The OTA note gave the operating point at vcm alone, at tt and on the schematic, so the
       margins of the stack at full swing and on the drawn OTA were not shown.
     - low
     - The operating point is taken on the extracted OTA at the three corners and at three
       output points, with every device's vds, vdsat and the smallest margin.
     - ``make ota-op``, whose tables are in the OTA note.
   * - L3
     - With the switch drawn, its source and drain strips couple a to b by 3.8 fF. The stage
       testbench changes its input 115 ns into each amplify phase, and the step reaches the
       outputs through the open sampling switches onto the Cf and Cx plates, which sit on the
       outputs in phase 2. The output moves by up to 0.30 % of its final value and is back
       within the 0.1 % band 8 to 14 ns after the edge, so the settling figure at gain 2 rose
       from 66.5 to 129.3 ns at tt.
     - low
     - Not changed. The output taken at the end of the phase is not moved by an edge that
       ends 32 ns or more before phi2 falls, which the datasheet asks of the input. The
       coupling is that of the fingers themselves (about 0.12 fF per um of width), and the
       settling rows hold at every corner at both gains (145.9 ns at gain 4 at ss_cold,
       where the step itself still sets the figure). A series pair with a clamp to vcm in
       each sampling switch would remove it at twice the sampling resistance and more load
       on p1d.
     - settling and settling_gain4 at every corner in CI, on every leaf cell extracted.
   * - M1
     - Between refreshes the CMFB capacitors and the sink gates on vcmfb (about 3 pF of gate
       area) form a divider, so a change of the vcmfb that balances the OTA reaches the output
       common mode about four times over, and the refresh works it off at about 30 % a period.
       A 50 mV, 10 ns step of vdda moved vdda - vbp by 2.4 mV, the balanced vcmfb by 1.8 mV and
       the output common mode by 7.8 mV at the next output (tt). The first output's common mode
       spread to 12.9 mV at 3 sigma of 30 samples against 15.
     - medium
     - The bias's supply sensitivity was the larger lever. One of M3's three units now sits
       under an NMOS cascode on vbnc and the mirror is at L 4 um, which halves how far vdda -
       vbp follows the supply (the bias note). The supply step then moves the output common
       mode by 3.3 to 4.6 mV at every corner and gain, against the goal of 5 mV, and the
       gain-4 settling at ss_cold improves from 147.7 to 142.6 ns, since the new bias carries
       a little more current at the slow corner. The first output's spread is set by the
       replica's mismatch times the divider and stays at 12.8 mV, against the goal of 7.5 mV.
       Larger Cc and Cs reduced it to 10.6 and 9.5 mV on the schematics at a cost of 4 and
       8 ns of gain-4 settling at ss_cold, and a larger replica unit shifted the balance by
       31 to 42 mV. These attempts are recorded in the common-mode spread note. The goal
       stays open in signoff/pending.
     - supply_step_cm and supply_step_differential at every corner at both gains in CI, the
       supply-step figures before and after in the CMFB note, ``make supply-step-spread``
       (30 samples at tt), the common-mode supply rejection in the datasheet, and
       wake_first_cm_spread on 30 samples in CI.
   * - M2
     - At ff, 85 C and 1.08 V the gain-2 stage gain is 1.9894, 0.5 % low, and at gain 4 the
       error from the OTA's finite gain doubles, so the gain-4 gain at that crossing was
       expected near its 1 % limit.
     - medium
     - Not mended yet. The gain-4 gain at ff_hot_low is 3.9556 against 3.96 (``make
       crossings``, stage4, every leaf cell extracted; 3.9561 with the core alone), listed in
       signoff/pending. It was 3.9598 before
       the bias change of M1, which keeps the current up as the supply falls. Three attempts on the
       bias current (G1 and the crossings note) show that more current lowers this gain and
       less current loses the gain-4 settling at ss_cold. The fix left is a lower vdsat in the
       OTA's PMOS loads and cascodes, which needs the drawn OTA redrawn.
     - the gain-4 gain and settling at the nine crossings (``make crossings``, the crossings
       note), and gain4 and settling_gain4 at every corner in CI.
