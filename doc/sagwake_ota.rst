sagwake_ota
===========

Design
------

The OTA is a fully differential folded cascode with a PMOS input pair. The pair (M1, M2) runs at 40 uA per side from a 16-unit tail (MT) on vbp, and both devices have their bulk on the tail node in their own well. vgp drives M1, whose drain folds into the outn branch, so outp rises when vgp rises above vgn. The tail has a cascode (MTC) on vbpc, so the tail units see the same drain voltage as the load sources and the bias's vbp unit. Without it the tail units sat at 0.72 V of vds, ran 7 % above the load units and shifted the CMFB operating point (see Design failures).

Each folding node has 13 NMOS sink units at L 2 um (M9, M11), all on vcmfb, so the CMFB controls the whole sink current. A first cut put nine units on vbn and four on vcmfb. An error of vbn was then multiplied by the ratio of the whole sink gm to the vcmfb share, and the output common mode spread too far over mismatch (the common-mode spread note). The outputs are loaded by PMOS sources of five units (M3, M4) on vbp with PMOS cascodes (M5, M6) on vbpc, and pulled down through NMOS cascodes M7 and M8 of ten units each.

The NMOS cascodes are regulated. At the unit current density the kit's lv NMOS has little output resistance (gds/Id near 0.7 /V at L 2 um, intrinsic gain near 22 at L 0.5 um), so the plain folded cascode reached only 47 dB. Each folding node therefore has its own boost amplifier: a PMOS pair (MB2, MB3) on a one-unit tail (MB1) with an NMOS mirror load (MB4, MB5). It compares the folding node with the reference fref and drives the cascode gate. This raises the NMOS side's output resistance by the boost gain (18 to 22 dB). The boost output must sit one cascode vgs above the folding node while MB2 stays in saturation, so M7 and M8 are wide for a low vgs, and the mirror diode MB5 is 10 % wider than MB4, which cancels the offset that the two devices' unequal vds would give. Each boost loop is stable on its own (boost_loop, Tian's probe at boostn) without compensation, since the cascode gates load the boost outputs.

fref comes from MB6 to MB9, an in-cell copy of the bias's replica branch (a PMOS source and cascode unit on vbp and vbpc, an NMOS cascode unit on vbnc and a sink unit whose gate is taken from the cascode's drain). The folding nodes therefore sit at the same voltage as the bias's replica sink, and the sink units carry the same current as the bias's vbn unit. This keeps the vcmfb needed for balance close to vbn, the precharge level, which is what the first output after wake-up depends on. Note that vbnc does not drive the output cascodes. It only biases MB6.

Power-down needs no switch in the OTA. With vbp and vbpc at vdda every branch, including the boost amplifiers and the replica, is off, and vcmfb is left where the precharge switch last put it.

The OTA is drawn (the layout note), so its schematic carries no estimated wire loads, and every testbench simulates its extraction.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - vdda, vss
     - Analog supply and ground
   * - vgp, vgn
     - Non-inverting and inverting inputs, common mode near vss
   * - outp, outn
     - Outputs, common mode vcm
   * - vbp, vbpc
     - PMOS source and cascode bias
   * - vbnc
     - NMOS cascode bias, used by the folding-node replica only
   * - vcmfb
     - Gate of every sink, from the CMFB

Sizes
-----

A unit is 10/1 um for PMOS sources, 10/0.5 um for PMOS cascodes, 10/2 um for NMOS sinks and 5/0.5 um for NMOS cascodes, each at Iu = 5 uA. Widths are totals, with one unit per finger.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um), fingers
     - Role
   * - MT
     - 160/1, 16
     - Tail, 16 units (80 uA)
   * - MTC
     - 160/0.5, 16
     - Tail cascode on vbpc
   * - M1, M2
     - 30/0.5, 6
     - Input pair, bulk on the tail node
   * - M3, M4
     - 50/1, 5
     - Load sources, 5 units (25 uA)
   * - M5, M6
     - 50/0.5, 5
     - PMOS cascodes
   * - M7, M8
     - 50/0.5, 10
     - NMOS cascodes, gate from the boost amplifier
   * - M9, M11
     - 130/2, 13
     - Sinks on vcmfb
   * - MB1n, MB1p
     - 10/1, 1
     - Boost amplifier tail, one unit
   * - MB2, MB3 (n, p)
     - 4/1, 1
     - Boost amplifier pair, L 1 um for gain
   * - MB4 (n, p)
     - 5/2, 1
     - Boost amplifier mirror output
   * - MB5 (n, p)
     - 5.5/2, 1
     - Boost amplifier mirror diode
   * - MB8, MB9
     - 10/1 and 10/0.5, 1
     - Replica PMOS source and cascode
   * - MB6, MB7
     - 5/0.5 and 10/2, 1
     - Replica NMOS cascode and sink, source of fref

Operating point
---------------

From ``make ota-op`` (``signoff sim signoff/sagwake.toml ota_op --corner tt --schematic``), which
takes the amplify-phase operating point of the stage from the frozen fixture of the ota_ac,
loop and noise testbenches: outputs at vcm, inputs near 0 V, sagwake_bias as the bias. The
figures are from the schematic. Voltages are magnitudes.

.. list-table::
   :header-rows: 1

   * - Device
     - Id (uA)
     - vds (V)
     - vdsat (V)
     - Margin (V)
   * - MT
     - 80.0
     - 0.185
     - 0.145
     - +0.039
   * - MTC
     - 80.0
     - 0.538
     - 0.130
     - +0.409
   * - M1, M2
     - 40.0
     - 0.312
     - 0.157
     - +0.155
   * - M3, M4
     - 25.0
     - 0.184
     - 0.145
     - +0.039
   * - M5, M6
     - 25.0
     - 0.416
     - 0.130
     - +0.286
   * - M7, M8
     - 25.0
     - 0.435
     - 0.115
     - +0.320
   * - M9, M11
     - 65.0
     - 0.165
     - 0.131
     - +0.033
   * - MB1 (n, p)
     - 5.3
     - 0.571
     - 0.145
     - +0.426
   * - MB2 (n, p)
     - 2.6
     - 0.191
     - 0.153
     - +0.038
   * - MB3 (n, p)
     - 2.7
     - 0.362
     - 0.153
     - +0.209
   * - MB4 (n, p)
     - 2.6
     - 0.438
     - 0.129
     - +0.309
   * - MB5 (n, p)
     - 2.7
     - 0.266
     - 0.130
     - +0.137
   * - MB8
     - 5.0
     - 0.186
     - 0.145
     - +0.041
   * - MB9
     - 5.0
     - 0.757
     - 0.129
     - +0.628
   * - MB6
     - 5.0
     - 0.092
     - 0.126
     - -0.034
   * - MB7
     - 5.0
     - 0.165
     - 0.131
     - +0.034

MB6 is in triode on purpose, because it copies the bias's replica cascode. The sinks' margin above vdsat is small (+33 mV at tt, +7 mV at ss_cold and +16 mV at ff_hot in the same testbench at those corners), because the bias's replica sink, which the OTA copies, holds its drain at 0.11 to 0.18 V. Raising fref alone would move the sinks' drains away from the replica's and with them the precharge level. The boost pairs MB2 keep +38 mV at tt, +41 mV at ss_cold and +31 mV at ff_hot.

Results
-------

The figures below come from ``signoff run signoff/sagwake.toml`` with the OTA and CMFB
extracted and the other cells from their schematics. The OTA gain and unity-gain frequency
are from ota_ac, the phase margins from loop (Tian's method at the OTA outputs) and boost_loop
(Tian's method at the n-side boost output), all in the frozen amplify phase with the stage's
own feedback network and 1 pF per side. The stage figures are from the stage testbench, whose
supply current is that of the whole analog stage.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench
     - tt
     - ss_cold
     - ff_hot
   * - DC gain, outputs at vcm (dB)
     - ota_ac
     - 66.2
     - 66.8
     - 63.6
   * - Unity gain of the OTA in the stage (MHz)
     - ota_ac
     - 34.1
     - 28.2
     - 40.4
   * - Differential loop phase margin (deg)
     - loop
     - 87.1
     - 88.0
     - 86.0
   * - Common-mode loop phase margin (deg)
     - loop
     - 76.8
     - 78.4
     - 77.1
   * - Boost loop phase margin (deg)
     - boost_loop
     - 67.6
     - 68.2
     - 66.0
   * - Settling to 0.1% after the amplify edge (ns)
     - stage
     - 60.7
     - 115.3
     - 60.2
   * - Analog supply current, running (uA)
     - stage
     - 214
     -
     -

With pwr_en low the bias and the whole core draw 2.03, 0.072 and 80.1 nA at tt, ss_cold and
ff_hot (bias_pd, schematics, run with
``signoff sim signoff/sagwake.toml bias_pd --schematic --corner tt,ss_cold,ff_hot``). The OTA
alone draws 146 uA at tt (tail 80 uA, loads 50 uA, boost amplifiers 11 uA, replica 5 uA), from
the operating point above.

Design failures
---------------

- The plain folded cascode gave 46.8 dB at tt. The sinks at L 2 um and 0.5 uA/um have gds/Id near 0.7 /V and the NMOS cascode at L 0.5 um an intrinsic gain near 22, so the NMOS side's output resistance was only 0.38 Mohm. We regulated the cascodes with boost amplifiers.
- The first boost amplifier was a single NMOS common-source stage, which set the folding node at its own vgs (0.12 V at ff_hot, 0.28 V at ss_cold). The sinks then no longer matched the bias's replica, the balanced vcmfb moved up to 14 mV from vbn, and because vcmfb carries the sink gate capacitance the first output after precharge came out 77 mV low at ss_cold. We replaced it by a differential boost amplifier referenced to a replica of the folding node.
- A reference made by a source follower on vbnc sat 20 to 90 mV above the bias's replica sink drain, which runs its cascode near triode. The first output's common mode was then 30 mV off at ff_hot. We replaced the follower by an in-cell copy of the bias's replica branch (MB6 to MB9).
- Without a tail cascode the tail units ran 7 % above the load units at tt (0.72 V against 0.18 V of vds), which moved the balanced vcmfb by about 5 mV. MTC on vbpc fixed this.
- With the sinks split between vbn and vcmfb, a 30-sample mismatch run put the first output's common mode up to 23 mV from vcm at mean plus three sigma. Every sink is now on vcmfb (the common-mode spread note).
- The first boost loop had 52.6 degrees of phase margin at tt (boost_loop, schematic). A 97 fF capacitor on each boost output gave 73 to 76 degrees, but the boost output then slewed too slowly in a full-scale step, the outputs overshot by 22 % and settling at ss_cold took 130 ns against 88 ns without it. The capacitors were taken out again.
- The boost input devices MB2 sat at the edge of saturation (-3 to +21 mV) and the boost loop gain was only 18 to 21 dB, because the boost output sits one cascode vgs above the folding node. M7 and M8 were doubled to ten units, which lowers that vgs, gives MB2 +31 to +41 mV and also loads the boost outputs enough for 64 degrees of boost phase margin without a capacitor (schematic).
- The boost mirror's unequal vds (0.46 V on MB4 against 0.27 V on MB5) held each folding node 11 mV below fref and left the sinks at or under their vdsat at ss_cold. MB5 was made 10 % wider.
