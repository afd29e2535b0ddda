Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases through it. Each finding below changed the plan, and each is covered by a
testbench or a recorded run. Later cases, found on a second reading of the plan, are added at
the end. No limit of the specification was eased for any of them. R1 to R8 are the findings of the
first review, S1 and S2 the cases of the second reading, P1 to P5 the cases found on review of the
first landing, and B1 onwards those of the review of the regulated-cascode OTA, which worked
concrete cases through the specification and the circuit as built.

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
       sat at 1.16 V, 0.56 V above vcm, with the OTA inputs at 0.53 V.
   * - R2
     - Sinks sized for offset alone run at a vdsat near 0.27 V, which leaves them in triode at
       the folding node, costs about 30 dB of gain and moves the common mode.
     - high
     - Sinks at L 2 um sized for a vdsat near 0.1 V, with offset bought by area. vbn comes from
       a replica sink whose drain sits at the folding-node voltage, and vcmfb drives about a
       third of the sink current.
     - ota_gain and cm_error at every corner, offset_sigma from 30 mismatch samples, and the
       OTA operating-point table in the OTA note.
   * - R3
     - At W/L 20/1 and 20 uA the input pair's gm/Id is near 13, so the settling at ss_cold
       with wcs passives reaches 123 to 163 ns against 150 ns.
     - high
     - Pair W/L 30/0.5 at 40 uA each, tail 80 uA.
     - settling at every corner. The slow crossing (ss, 85 C, 1.08 V) belongs to the corner
       work and is on the pending list.
   * - R4
     - Two stacked devices at 80 mV of vdsat are below 4 kT/q, so at 1.08 V and 85 C the
       output stack leaves saturation at full swing.
     - high
     - Stack devices at an inversion coefficient of 0.3 or less, folding node at the sink's
       vdsat plus 30 mV.
     - gain and settling at full swing at every corner. The 1.08 V, 85 C crossing belongs to
       the corner work and is on the pending list.
   * - R5
     - A short low pulse on en drops pwr_en but leaves the sequencer set, so ready returns at
       once with the bias restarting and the CMFB capacitors unprecharged.
     - high
     - en low or rst_n low clears every sequencer flop asynchronously, so any low pulse
       restarts the whole wake-up with precharge.
     - The stage testbench pulses en low for 100 ns while running and holds wake_time and
       wake_first_error on the wake-up that follows. The logic testbench is on the pending
       list.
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
       ready rose.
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
       testbench found 52.6 degrees at tt, schematic.
     - high
     - A 97 fF cap_cmim from each boost output to vss (CBn, CBp) puts the boost loop's
       crossing near 30 MHz, about twice the main loop's.
     - boost_loop, Tian's probe at the n-side boost amplifier's output in the frozen amplify
       phase, with boostn split inside that corner's OTA netlist (drawn or schematic), and the
       project's own row boost_phase_margin (at least 60 degrees) at every corner.
   * - P5
     - The bias replica's folding node sits at 0.11 to 0.18 V, near the sink's triode edge,
       and vbn set the first output's common mode.
     - medium
     - Every sink is now on vcmfb, so vbn sets only the precharge level, and the replica
       branch is twice as large. The folding node was not raised, because the output swing
       at ss_cold needs it low.
     - wake_first_cm_error and the stage's other rows at the crossings (``make crossings``,
       recorded in the crossings note), and the spread rows of the common-mode spread note.
