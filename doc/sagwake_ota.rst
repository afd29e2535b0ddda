sagwake_ota
===========

Design
------

The OTA is a fully differential folded cascode with a PMOS input pair. The pair (M1, M2) runs at 30 uA per side from a 12-unit tail (MT) on vbp, and both devices have their bulk on the tail node in their own well. vgp drives M1, whose drain folds into the outn branch, so outp rises when vgp rises above vgn. The tail has a cascode (MTC) on vbpc, so the tail units see the same drain voltage as the load sources and the bias's vbp unit. Without it the tail units sat at 0.72 V of vds, ran 7 % above the load units and shifted the CMFB operating point (see Design failures).

Each folding node has 15 NMOS sink units of 7/1.4 um (M9, M11), all on vcmfb, so the CMFB controls the whole sink current. A first cut put part of the sinks on vbn, and an error of vbn was then multiplied by the ratio of the whole sink gm to the vcmfb share (the common-mode spread note). The outputs are loaded by PMOS sources of nine units (M3, M4) on vbp with PMOS cascodes (M5, M6) on vbpc, and pulled down through NMOS cascodes M7 and M8 of 18 units each.

Each sink carries 75 uA, 1.25 times the whole tail, so while a full-scale step steers the tail into one folding node its cascode still carries 15 uA. No cascode cuts off, the boost amplifiers stay off the rails and the slew current is half the tail, 30 uA per side (29.9 uA at tt from model_core in ``make linearity``). Because the CMFB balances the sinks against the loads and the tail, this ratio is 0.5 + 9/12 by unit count at every corner. The sink unit has the W/L of the earlier 10/2 um unit at half its gate area, which cuts the sink gate capacitance on vcmfb. That capacitance is what the CMFB capacitors must stay large against and what the bias charges at wake-up, so the CMFB capacitors and the bias start both shrink with it (the CMFB and bias notes).

The NMOS cascodes are regulated. At the unit current density the kit's lv NMOS has little output resistance (intrinsic gain near 22 at L 0.5 um), so the plain folded cascode reached only 47 dB. Each folding node therefore has its own boost amplifier: a PMOS pair (MB2, MB3) on a one-unit tail (MB1) with an NMOS mirror load (MB4, MB5). It compares the folding node with the reference fref and drives the cascode gate. This raises the NMOS side's output resistance by the boost gain (18 to 22 dB). The boost output must sit one cascode vgs above the folding node while MB2 stays in saturation, so M7 and M8 are wide for a low vgs, and the mirror diode MB5 is 10 % wider than MB4, which cancels the offset that the two devices' unequal vds would give. Each boost loop is stable on its own (boost_loop, Tian's probe at boostn) without compensation, since the cascode gates load the boost outputs.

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

A unit is 10/1 um for PMOS sources, 10/0.5 um for PMOS cascodes, 7/1.4 um for NMOS sinks and 5/0.5 um for NMOS cascodes, each at Iu = 5 uA. Widths are totals, with one unit per finger.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um), fingers
     - Role
   * - MT
     - 120/1, 12
     - Tail, 12 units (60 uA)
   * - MTC
     - 120/0.5, 12
     - Tail cascode on vbpc
   * - M1, M2
     - 60/0.5, 12
     - Input pair, bulk on the tail node
   * - M3, M4
     - 90/1, 9
     - Load sources, 9 units (45 uA)
   * - M5, M6
     - 90/0.5, 9
     - PMOS cascodes
   * - M7, M8
     - 90/0.5, 18
     - NMOS cascodes, gate from the boost amplifier
   * - M9, M11
     - 105/1.4, 15
     - Sinks on vcmfb, 15 units (75 uA)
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
     - 5/0.5 and 7/1.4, 1
     - Replica NMOS cascode and sink, source of fref

Operating point
---------------

The tables come from ``make ota-op``, which runs
``signoff sim signoff/sagwake.toml ota_op --corner tt,ss_cold,ff_hot -j 2`` on the extracted OTA
and collects the tables that benches/ota_op.py writes. The bench takes the amplify-phase
operating point of the stage from the frozen fixture of the ota_ac, loop and noise testbenches
(outputs at vcm, inputs near 0 V, sagwake_bias as the bias), then moves the output pins by
0.25 V per side in each direction with the inputs held, as at full swing. It groups the
extracted fingers into the schematic's devices by their nets, sums their currents and reads
vds and vdsat of one finger. Each cell gives the three points in the order outputs at vcm,
outp 0.25 V up with outn 0.25 V down, and the mirror. Voltages are magnitudes, and the margin
is vds - vdsat at the worst of the three points.

.. list-table:: OTA operating point at tt (1.2 V, 27 C), outputs at vcm / outp 0.25 V up and outn 0.25 V down / the mirror
   :header-rows: 1

   * - Device
     - Id (uA)
     - Vds (V)
     - Vdsat (V)
     - Smallest margin (mV)
   * - MT
     - 59.13 / 59.13 / 59.13
     - 0.200 / 0.200 / 0.200
     - 0.144 / 0.144 / 0.144
     - 55 (pos)
   * - MTC
     - 59.13 / 59.13 / 59.13
     - 0.587 / 0.587 / 0.587
     - 0.129 / 0.129 / 0.129
     - 458 (cm)
   * - M1
     - 29.56 / 29.57 / 29.56
     - 0.249 / 0.249 / 0.248
     - 0.129 / 0.129 / 0.129
     - 118 (neg)
   * - M2
     - 29.56 / 29.56 / 29.57
     - 0.249 / 0.248 / 0.249
     - 0.129 / 0.129 / 0.129
     - 118 (pos)
   * - M3
     - 44.33 / 44.35 / 44.27
     - 0.198 / 0.200 / 0.195
     - 0.144 / 0.144 / 0.144
     - 50 (neg)
   * - M4
     - 44.33 / 44.27 / 44.35
     - 0.198 / 0.195 / 0.200
     - 0.144 / 0.144 / 0.144
     - 50 (pos)
   * - M5
     - 44.33 / 44.35 / 44.27
     - 0.402 / 0.650 / 0.155
     - 0.130 / 0.129 / 0.131
     - 24 (neg)
   * - M6
     - 44.33 / 44.27 / 44.35
     - 0.402 / 0.155 / 0.650
     - 0.130 / 0.131 / 0.129
     - 24 (pos)
   * - M7
     - 44.32 / 44.26 / 44.37
     - 0.436 / 0.187 / 0.685
     - 0.115 / 0.117 / 0.114
     - 70 (pos)
   * - M8
     - 44.32 / 44.37 / 44.26
     - 0.436 / 0.685 / 0.187
     - 0.115 / 0.114 / 0.117
     - 70 (neg)
   * - M9
     - 73.89 / 73.83 / 73.93
     - 0.164 / 0.163 / 0.165
     - 0.132 / 0.132 / 0.132
     - 32 (pos)
   * - M11
     - 73.89 / 73.93 / 73.83
     - 0.164 / 0.165 / 0.163
     - 0.132 / 0.132 / 0.132
     - 32 (neg)
   * - MB1n
     - 5.20 / 5.20 / 5.20
     - 0.573 / 0.573 / 0.573
     - 0.145 / 0.145 / 0.145
     - 429 (neg)
   * - MB2n
     - 2.56 / 2.57 / 2.55
     - 0.190 / 0.178 / 0.199
     - 0.153 / 0.153 / 0.152
     - 25 (pos)
   * - MB3n
     - 2.64 / 2.63 / 2.65
     - 0.361 / 0.361 / 0.361
     - 0.152 / 0.152 / 0.153
     - 209 (neg)
   * - MB4n
     - 2.56 / 2.57 / 2.55
     - 0.436 / 0.448 / 0.428
     - 0.129 / 0.129 / 0.129
     - 299 (neg)
   * - MB5n
     - 2.64 / 2.63 / 2.65
     - 0.265 / 0.265 / 0.265
     - 0.129 / 0.129 / 0.129
     - 136 (pos)
   * - MB1p
     - 5.20 / 5.20 / 5.20
     - 0.573 / 0.573 / 0.573
     - 0.145 / 0.145 / 0.145
     - 429 (pos)
   * - MB2p
     - 2.56 / 2.55 / 2.57
     - 0.190 / 0.199 / 0.178
     - 0.153 / 0.152 / 0.153
     - 25 (neg)
   * - MB3p
     - 2.64 / 2.65 / 2.63
     - 0.361 / 0.361 / 0.361
     - 0.152 / 0.153 / 0.152
     - 209 (pos)
   * - MB4p
     - 2.56 / 2.55 / 2.57
     - 0.436 / 0.428 / 0.448
     - 0.129 / 0.129 / 0.129
     - 299 (pos)
   * - MB5p
     - 2.64 / 2.65 / 2.63
     - 0.265 / 0.265 / 0.265
     - 0.129 / 0.129 / 0.129
     - 136 (neg)
   * - MB8
     - 4.93 / 4.93 / 4.93
     - 0.200 / 0.200 / 0.200
     - 0.144 / 0.144 / 0.144
     - 56 (cm)
   * - MB9
     - 4.93 / 4.93 / 4.93
     - 0.724 / 0.724 / 0.724
     - 0.129 / 0.129 / 0.129
     - 595 (cm)
   * - MB6
     - 4.93 / 4.93 / 4.93
     - 0.111 / 0.111 / 0.111
     - 0.125 / 0.125 / 0.125
     - -14 (cm)
   * - MB7
     - 4.93 / 4.93 / 4.93
     - 0.165 / 0.165 / 0.165
     - 0.132 / 0.132 / 0.132
     - 33 (cm)

.. list-table:: OTA operating point at ss_cold (1.08 V, -20 C), outputs at vcm / outp 0.25 V up and outn 0.25 V down / the mirror
   :header-rows: 1

   * - Device
     - Id (uA)
     - Vds (V)
     - Vdsat (V)
     - Smallest margin (mV)
   * - MT
     - 39.22 / 39.22 / 39.22
     - 0.150 / 0.150 / 0.150
     - 0.117 / 0.117 / 0.117
     - 32 (cm)
   * - MTC
     - 39.22 / 39.22 / 39.22
     - 0.468 / 0.468 / 0.468
     - 0.106 / 0.106 / 0.106
     - 362 (cm)
   * - M1
     - 19.61 / 19.61 / 19.61
     - 0.342 / 0.343 / 0.342
     - 0.105 / 0.105 / 0.105
     - 236 (neg)
   * - M2
     - 19.61 / 19.61 / 19.61
     - 0.342 / 0.342 / 0.343
     - 0.105 / 0.105 / 0.105
     - 236 (pos)
   * - M3
     - 29.41 / 29.43 / 29.36
     - 0.149 / 0.151 / 0.146
     - 0.117 / 0.117 / 0.117
     - 29 (neg)
   * - M4
     - 29.41 / 29.36 / 29.43
     - 0.149 / 0.146 / 0.151
     - 0.117 / 0.117 / 0.117
     - 29 (pos)
   * - M5
     - 29.41 / 29.43 / 29.36
     - 0.391 / 0.640 / 0.144
     - 0.106 / 0.105 / 0.107
     - 38 (neg)
   * - M6
     - 29.41 / 29.36 / 29.43
     - 0.391 / 0.144 / 0.640
     - 0.106 / 0.107 / 0.105
     - 38 (pos)
   * - M7
     - 29.41 / 29.36 / 29.43
     - 0.419 / 0.170 / 0.668
     - 0.096 / 0.097 / 0.095
     - 73 (pos)
   * - M8
     - 29.41 / 29.43 / 29.36
     - 0.419 / 0.668 / 0.170
     - 0.096 / 0.095 / 0.097
     - 73 (neg)
   * - M9
     - 49.01 / 48.98 / 49.04
     - 0.121 / 0.120 / 0.121
     - 0.108 / 0.108 / 0.108
     - 12 (pos)
   * - M11
     - 49.01 / 49.04 / 48.98
     - 0.121 / 0.121 / 0.120
     - 0.108 / 0.108 / 0.108
     - 12 (neg)
   * - MB1n
     - 3.50 / 3.50 / 3.50
     - 0.458 / 0.458 / 0.458
     - 0.117 / 0.117 / 0.117
     - 341 (neg)
   * - MB2n
     - 1.71 / 1.71 / 1.70
     - 0.162 / 0.151 / 0.170
     - 0.123 / 0.123 / 0.123
     - 28 (pos)
   * - MB3n
     - 1.79 / 1.78 / 1.79
     - 0.309 / 0.308 / 0.309
     - 0.123 / 0.123 / 0.123
     - 185 (neg)
   * - MB4n
     - 1.71 / 1.71 / 1.70
     - 0.459 / 0.470 / 0.452
     - 0.105 / 0.104 / 0.105
     - 347 (neg)
   * - MB5n
     - 1.79 / 1.78 / 1.79
     - 0.313 / 0.313 / 0.313
     - 0.105 / 0.105 / 0.105
     - 208 (pos)
   * - MB1p
     - 3.50 / 3.50 / 3.50
     - 0.458 / 0.458 / 0.458
     - 0.117 / 0.117 / 0.117
     - 341 (pos)
   * - MB2p
     - 1.71 / 1.70 / 1.71
     - 0.162 / 0.170 / 0.151
     - 0.123 / 0.123 / 0.123
     - 28 (neg)
   * - MB3p
     - 1.79 / 1.79 / 1.78
     - 0.309 / 0.309 / 0.308
     - 0.123 / 0.123 / 0.123
     - 185 (pos)
   * - MB4p
     - 1.71 / 1.70 / 1.71
     - 0.459 / 0.452 / 0.470
     - 0.105 / 0.105 / 0.104
     - 347 (pos)
   * - MB5p
     - 1.79 / 1.79 / 1.78
     - 0.313 / 0.313 / 0.313
     - 0.105 / 0.105 / 0.105
     - 208 (neg)
   * - MB8
     - 3.27 / 3.27 / 3.27
     - 0.150 / 0.150 / 0.150
     - 0.117 / 0.117 / 0.117
     - 33 (cm)
   * - MB9
     - 3.27 / 3.27 / 3.27
     - 0.602 / 0.602 / 0.602
     - 0.105 / 0.105 / 0.105
     - 497 (cm)
   * - MB6
     - 3.27 / 3.27 / 3.27
     - 0.207 / 0.207 / 0.207
     - 0.101 / 0.101 / 0.101
     - 106 (cm)
   * - MB7
     - 3.27 / 3.27 / 3.27
     - 0.120 / 0.120 / 0.120
     - 0.108 / 0.108 / 0.108
     - 13 (cm)

.. list-table:: OTA operating point at ff_hot (1.32 V, 85 C), outputs at vcm / outp 0.25 V up and outn 0.25 V down / the mirror
   :header-rows: 1

   * - Device
     - Id (uA)
     - Vds (V)
     - Vdsat (V)
     - Smallest margin (mV)
   * - MT
     - 85.48 / 85.48 / 85.48
     - 0.256 / 0.256 / 0.256
     - 0.177 / 0.177 / 0.177
     - 79 (pos)
   * - MTC
     - 85.48 / 85.48 / 85.48
     - 0.711 / 0.711 / 0.711
     - 0.158 / 0.158 / 0.158
     - 553 (cm)
   * - M1
     - 42.74 / 42.77 / 42.72
     - 0.167 / 0.168 / 0.167
     - 0.159 / 0.159 / 0.159
     - 8 (neg)
   * - M2
     - 42.74 / 42.72 / 42.77
     - 0.167 / 0.167 / 0.168
     - 0.159 / 0.159 / 0.159
     - 8 (pos)
   * - M3
     - 64.08 / 64.11 / 64.02
     - 0.254 / 0.256 / 0.249
     - 0.177 / 0.177 / 0.177
     - 72 (neg)
   * - M4
     - 64.08 / 64.02 / 64.11
     - 0.254 / 0.249 / 0.256
     - 0.177 / 0.177 / 0.177
     - 72 (pos)
   * - M5
     - 64.08 / 64.11 / 64.02
     - 0.406 / 0.654 / 0.160
     - 0.159 / 0.158 / 0.161
     - -1 (neg)
   * - M6
     - 64.08 / 64.02 / 64.11
     - 0.406 / 0.160 / 0.654
     - 0.159 / 0.161 / 0.158
     - -1 (pos)
   * - M7
     - 64.08 / 63.98 / 64.16
     - 0.475 / 0.226 / 0.724
     - 0.138 / 0.140 / 0.137
     - 86 (pos)
   * - M8
     - 64.08 / 64.16 / 63.98
     - 0.475 / 0.724 / 0.226
     - 0.138 / 0.137 / 0.140
     - 86 (neg)
   * - M9
     - 106.82 / 106.74 / 106.88
     - 0.185 / 0.184 / 0.186
     - 0.163 / 0.163 / 0.163
     - 21 (pos)
   * - M11
     - 106.82 / 106.88 / 106.74
     - 0.185 / 0.186 / 0.184
     - 0.163 / 0.163 / 0.163
     - 21 (neg)
   * - MB1n
     - 7.45 / 7.45 / 7.45
     - 0.720 / 0.721 / 0.720
     - 0.177 / 0.177 / 0.177
     - 543 (neg)
   * - MB2n
     - 3.66 / 3.67 / 3.65
     - 0.217 / 0.205 / 0.227
     - 0.188 / 0.188 / 0.187
     - 17 (pos)
   * - MB3n
     - 3.80 / 3.79 / 3.80
     - 0.382 / 0.382 / 0.382
     - 0.188 / 0.188 / 0.188
     - 194 (neg)
   * - MB4n
     - 3.66 / 3.67 / 3.65
     - 0.382 / 0.395 / 0.373
     - 0.161 / 0.161 / 0.161
     - 212 (neg)
   * - MB5n
     - 3.80 / 3.79 / 3.80
     - 0.217 / 0.217 / 0.217
     - 0.161 / 0.161 / 0.161
     - 56 (pos)
   * - MB1p
     - 7.45 / 7.45 / 7.45
     - 0.720 / 0.720 / 0.721
     - 0.177 / 0.177 / 0.177
     - 543 (pos)
   * - MB2p
     - 3.66 / 3.65 / 3.67
     - 0.217 / 0.227 / 0.205
     - 0.188 / 0.187 / 0.188
     - 17 (neg)
   * - MB3p
     - 3.80 / 3.80 / 3.79
     - 0.382 / 0.382 / 0.382
     - 0.188 / 0.188 / 0.188
     - 194 (pos)
   * - MB4p
     - 3.66 / 3.65 / 3.67
     - 0.382 / 0.373 / 0.395
     - 0.161 / 0.161 / 0.161
     - 212 (pos)
   * - MB5p
     - 3.80 / 3.80 / 3.79
     - 0.217 / 0.217 / 0.217
     - 0.161 / 0.161 / 0.161
     - 56 (neg)
   * - MB8
     - 7.12 / 7.12 / 7.12
     - 0.257 / 0.257 / 0.257
     - 0.177 / 0.177 / 0.177
     - 79 (cm)
   * - MB9
     - 7.12 / 7.12 / 7.12
     - 0.839 / 0.839 / 0.839
     - 0.158 / 0.158 / 0.158
     - 681 (cm)
   * - MB6
     - 7.12 / 7.12 / 7.12
     - 0.040 / 0.040 / 0.040
     - 0.167 / 0.167 / 0.167
     - -127 (cm)
   * - MB7
     - 7.12 / 7.12 / 7.12
     - 0.185 / 0.185 / 0.185
     - 0.163 / 0.163 / 0.163
     - 21 (cm)

The sinks keep only 12 mV above vdsat at ss_cold, and MB7 13 mV with them, because the
folding node sits at the level of the bias's replica sink, which sets the precharge level vbn
(review case G2). Raising it would put the output stack into triode at the 1.08 V, 85 C
crossing. The input pair keeps 8 mV at ff_hot, where the wider pair's lower vsg brings the tail
node down towards the folding node. The PMOS cascodes M5 and M6 are 1 mV into triode at ff_hot
with their output 0.25 V above vcm (8 mV above vdsat with the bias before the common-mode
issue, whose ff_hot vbpc sat 8 mV higher), which is part of the low gain at full swing of review
case M2. MB6 is in triode at tt and ff_hot on purpose, because it copies the bias's replica
cascode. The boost pairs MB2 keep 17 to 28 mV. At the outer points the output pins carry up to
0.15 uA, which is the branch-current error of holding the inputs where they are.

Full-scale step
---------------

The ota_swing testbench (benches/blocks/ota_swing.sp, run with
``signoff sim signoff/sagwake.toml ota_swing --corner tt,ss_cold,ff_hot -j 3``) wakes the stage
once and alternates a full-scale input, then saves the OTA's internal nodes through the amplify
phase that takes the output from -0.5 to +0.5 V differential. In that step vgn falls, M2 takes
the tail and foldp receives the whole tail current. The table gives the node swings with the
OTA and CMFB extracted, before the change (the core at its previous sizes, tail 80 uA and sinks
65 uA, run from a checkout of that version with the same testbench) and after it (tail 60 uA,
sinks 75 uA). Rest is the value just before the amplify edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, tt
     - Before, ss_cold
     - After, tt
     - After, ss_cold
   * - Overshoot past the final value (% of the step)
     - 2.23
     - 9.97
     - 0.00
     - 0.00
   * - Settling to 0.1 % in this phase (ns)
     - 61.3
     - 116.0
     - 63.0
     - 83.6
   * - Output common mode, lowest and highest against vcm (mV)
     - -15.6 to 31.4
     - -19.0 to 37.0
     - -0.1 to 2.8
     - -1.1 to 2.3
   * - foldp at rest, lowest and highest (V)
     - 0.160, 0.051 to 0.360
     - 0.111, 0.026 to 0.351
     - 0.161, 0.138 to 0.240
     - 0.112, 0.101 to 0.183
   * - foldn, lowest and highest (V)
     - 0.096 to 0.169
     - 0.066 to 0.118
     - 0.124 to 0.171
     - 0.083 to 0.117
   * - boostp at rest, lowest and highest (V)
     - 0.443, 0.023 to 0.497
     - 0.451, 0.000 to 0.495
     - 0.439, 0.426 to 0.479
     - 0.449, 0.438 to 0.481
   * - boostn, lowest and highest (V)
     - 0.392 to 0.464
     - 0.423 to 0.472
     - 0.410 to 0.452
     - 0.431 to 0.462
   * - Tail node, lowest and highest (V)
     - 0.429 to 0.586
     - 0.444 to 0.598
     - 0.352 to 0.512
     - 0.385 to 0.541
   * - vcmfb, lowest and highest (V)
     - 0.254 to 0.265
     - 0.299 to 0.314
     - 0.276 to 0.277
     - 0.325 to 0.326

Before the change foldp rose by 0.2 to 0.24 V while the pair was fully steered, because its
sink carried less than the tail and the NMOS cascode M8 cut off. The boost amplifier drove
boostp to the rail to turn M8 back on. When slewing ended, boostp came back at the boost
amplifier's own slew rate, foldp undershot into the sink's triode region, and the unequal branch
currents gave the differential overshoot and the common-mode swing. After the change M8 keeps
15 uA in the step, foldp moves by less than 0.1 V and boostp by tens of mV, and the common mode
stays within a few mV.

Noise
-----

The stretch row asks for less than 200 uV rms of differential output noise in the amplify phase at tt, as an estimate from .noise (the noise testbench, 1 kHz to 2 GHz, on the frozen amplify phase). The design gives 285 uV on the extracted core (``signoff run signoff/sagwake.toml``), against 231 uV before the change of the sinks and the CMFB capacitors, so the row stays missed and is listed in signoff/pending.

The shares below are from the noise testbench with every device's contribution written out and integrated over the same band, on edited copies of the schematics at tt (scratch runs, not kept). The table gives each group's share of the output noise power.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Before (234 uV)
     - Design (293 uV)
   * - Input pair M1, M2
     - 32.5 %
     - 23.0 %
   * - Sinks M9, M11
     - 26.3 %
     - 26.1 %
   * - Load sources M3, M4
     - 16.5 %
     - 25.4 %
   * - Boost amplifiers MB2 to MB5
     - 17.3 %
     - 19.8 %
   * - Switches of the network
     - 4.7 %
     - 3.6 %

In the design, drain thermal noise gives 71 % of the total, induced gate noise 19 % and flicker noise 7 % (68, 18 and 11 % before). The output noise goes as 2kT/(beta CL) times an excess factor of 1 + (gm9 + gm3)/gm1 plus the boost amplifiers' share. The boost amplifiers' share is the folding node's noise voltage driving the capacitance on that node, which reaches the output up to the boost loop's bandwidth. The change that fixed the settling raised both terms: the sinks and loads now carry 2.5 and 1.5 times the pair's current, and the smaller CMFB capacitors took about 0.6 pF off each output's load. The attempts, each on the schematics at tt with its cost taken from ota_swing (settling) and boost_loop:

1. The design as built: 293 uV on the schematics. Settling 61 and 81 ns at tt and ss_cold on ota_swing.
2. Boost amplifiers at twice the current and width (MB1 two units, MB2 and MB3 8/1 um, MB4 and MB5 10/2 and 11/2 um): 286 uV, with the boost share down from 19.8 to 13.8 %. It costs 10 uA of supply and takes the boost loop's phase margin from 77 to 66 degrees at tt. Settling is unchanged (60 and 80 ns).
3. Cc and Cs back at 600 and 200 fF, which adds about 0.6 pF to each output: 257 uV. Settling goes to 83 and 111 ns at tt and ss_cold, so this attempt gives up the settling goal at ss_cold.

A wider pair (80 um) gave 294 uV and no gain. Reaching 200 uV needs about twice the load capacitance or about twice the pair's gm against the sinks and loads, and either would lose the settling time or the supply current, so the row stays missed with the design's figure.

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
     - 63.6
     - 63.9
     - 61.1
   * - Unity gain of the OTA in the stage (MHz)
     - ota_ac
     - 43.7
     - 34.3
     - 49.9
   * - Differential loop phase margin (deg)
     - loop
     - 86.3
     - 86.0
     - 85.9
   * - Common-mode loop phase margin (deg)
     - loop
     - 85.9
     - 80.3
     - 86.4
   * - Boost loop phase margin (deg)
     - boost_loop
     - 79.7
     - 79.8
     - 79.1
   * - Settling to 0.1% after the amplify edge (ns)
     - stage
     - 61.8
     - 82.6
     - 54.4
   * - Overshoot past the final value (% of the step)
     - stage
     - 0
     - 0
     - 0.0003
   * - Analog supply current, running (uA)
     - stage
     - 236
     -
     -

With pwr_en low the bias and the whole core draw 2.12, 0.072 and 85.3 nA at tt, ss_cold and
ff_hot (bias_pd, schematics, run with
``signoff sim signoff/sagwake.toml bias_pd --schematic --corner tt,ss_cold,ff_hot``). The OTA
alone draws 166 uA at tt (tail 60 uA, loads 90 uA, boost amplifiers 11 uA, replica 5 uA), from
the operating point above. Against the OTA as it was before the change of its sinks, the
stage's supply current at tt rose from 214 to 236 uA: 20 uA in the OTA (150 against 130 uA in
the tail and loads) and 1.5 uA in the bias core. A vbn branch of four units would have paid
for the OTA's share, but the first output's common-mode spread then missed (the common-mode
spread note).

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
- Each sink carried 65 uA (40 uA of pair current and a 25 uA cascode branch) against the tail's 80 uA. In a full-scale step the pair steered the whole tail into one folding node, its NMOS cascode cut off, the node rose from 0.11 to 0.35 V and its boost amplifier drove the cascode gate to the rail. After slewing the gate came back at the boost amplifier's own slew rate, the folding node undershot to 0.03 V with the sink in triode, and the outputs overshot by 10 % of the step with a 37 mV common-mode swing at ss_cold (2.2 % at tt). Settling took 115 ns there (the Full-scale step section has the node swings). The slew current was also held to the 25 uA branch instead of half the tail. The fix is sinks that carry more than the whole tail. The attempts, on ota_swing with edited copies of the schematics (scratch runs, not kept), give settling at tt and ss_cold, against 64 and 100 ns for the old OTA on the same testbench:

  - Tail 50 uA, loads 40 uA and sinks 65 uA (1.3 times the tail), at the old supply current, with 16 NMOS cascode units: no overshoot and a common mode within 2.1 mV, but 103 and 138 ns, since the clean response has neither the old one's fast first crossing nor more current. With the pair at 50 um, 95 and 127 ns.
  - Tail 70 uA, pair 40 um, loads 55 uA and sinks 90 uA (1.29 times), 50 uA more in all: 81 and 108 ns.
  - The same with 5/1 um sink units and Cc and Cs at 11.5 and 8 um, which took 0.55 pF off each output's load: 65 and 86 ns.
  - Tail 60 uA, pair 60 um, loads 45 uA and sinks 75 uA (1.25 times), Cc and Cs at 9 and 6.5 um: 61 and 81 ns, at 214 uA with the bias's vbn branch at four units. The first output's common mode then spread to 16.3 mV at three sigma, and the vbn branch went back to eight units (the common-mode spread note).

  The last is the design, with the sink unit at 7/1.4 um for the offset (next entry). On the extracted core it settles in 62, 83 and 54 ns at tt, ss_cold and ff_hot with no overshoot (stage testbench, ``signoff run signoff/sagwake.toml``).
- With 5/1 um sink units the input-referred offset sigma read 2.66 mV on the extracted core (``signoff run signoff/sagwake.toml``) against the specification's 3 mV, and 1.88 mV on the schematics. The sinks, which now carry 2.5 times the pair's current, set most of it. The 7/1.4 um unit has twice the area at the same W/L and gave 1.52 mV on the schematics, with settling unchanged and bias_start 5 ns longer at ss_cold. On the extracted core it reads 1.93 mV.
