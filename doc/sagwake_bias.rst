sagwake_bias
============

Design
------

The bias is a PMOS beta multiplier on rppd. M1 is a diode of three vbp units and M2 has four units, with R1 in its source and its own well tied to that source. The NMOS mirror (M3 with M3b, against M4) is three units against one, so M1 carries three times the current of M2 and the current density in M2 is a quarter of that in M1. At 5 uA per vbp unit the kit's lv PMOS runs in weak to moderate inversion, so the M2 branch current (Iu) follows roughly n kT/q ln(4)/R1 and the gm of a device in the same region follows 1/R1.

The core draws 4 Iu, of which three quarters go through the diode. The diode's gm sets how fast vbp recovers from the start-up overshoot (see Start-up), so this split recovers about a quarter faster than two equal branches of 2 Iu.

The four outputs are made from that reference:

- vbp is the gate of M1, whose fingers have the width of the OTA's source unit (10 um by 1 um), so every OTA source unit carries the unit current Iu.
- vbpc comes from M6, a PMOS cascode unit whose source sits Iu R3 below vdda (about 0.19 V at tt).
- vbnc comes from M10, an NMOS cascode unit whose source sits Iu R2 above vss.
- vbn is the gate of a replica sink M14 (eight sink units) under a cascode M13 on vbnc. The sink's gate is taken from the cascode's drain, so the loop sets vbn for exactly the current from M11 and M12 with the sink drain held at the folding-node level.

The vbn branch carries eight units (40 uA at tt), because the replica sink's area sets the spread of the precharge level and with it the first output's common mode (the common-mode spread note). The branch also charges the wake-up load through the CMFB precharge switch while pre is high (vcmfb with every sink gate of the OTA, Cc and Cs). With the earlier OTA (13 sinks of 10/2 um a side) four units read 474 ns at ss_cold in bias_start. The present sinks of 7/1.4 um, about half the gate area a unit, load vbn much less. With sinks of 5/1 um four units started only about 14 ns faster than eight at ss_cold (a scratch copy of bias_start on the schematics). M14 uses the 7/1.4 um finger of the OTA's sinks. In weak inversion the current per um depends on the finger width, so the finger must match the OTA's.

The drain of the NMOS mirror's output sits on vbp, which follows vdda, and the multiplier's current follows that drain voltage. With all three units on vbp, a 50 mV step of vdda raised vdda - vbp by 2.4 mV at tt and every current of the stage by about 2 %, and the CMFB's divider turned that into 7.8 mV of output common mode (the CMFB note). One of the three units (M3) now sits under the NMOS cascode M28 on vbnc, which holds its drain near 0.2 V, and the two others (M3b) stay on vbp. The mirror uses 5/4 um units, which keep Iu at ss_cold and ff_hot where the 5/2 um units had them. The uncascoded units are kept on purpose, because their drain conductance damps the multiplier's recovery from the start-up kick (Design failures).

The schematic carries no wire load. The outputs had estimated loads of 5 to 10 fF until the cell was drawn, and the extraction of the drawn cell now carries the wiring (Layout).

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - M1
     - PMOS 30/1 um, ng 3
     - reference diode, vbp (three source units, 3 Iu)
   * - M2
     - PMOS 40/1 um, ng 4
     - K = 4 device at Iu, well on its source
   * - R1
     - rppd 0.5 um wide, four segments of 7.795 um (16.6 kohm nominal with their heads)
     - sets Iu
   * - M3, M28
     - NMOS 5/4 um; NMOS 20/0.5 um, ng 4
     - branch mirror, one unit under a cascode on vbnc
   * - M3b
     - NMOS 10/4 um, ng 2
     - branch mirror, two units with their drains on vbp
   * - M4
     - NMOS 5/4 um
     - branch mirror diode, one unit
   * - M7
     - NMOS 5/4 um
     - vbpc branch sink (Iu)
   * - M6, R3
     - PMOS 10/0.5 um; rppd 0.5 um wide, ten segments of 7.255 um (38.7 kohm nominal)
     - vbpc
   * - M8, M9
     - PMOS 10/1 um; 10/0.5 um
     - vbnc branch source and cascode (Iu)
   * - M10, R2
     - NMOS 5/0.5 um; rppd 0.5 um wide, ten segments of 6.755 um (36.1 kohm nominal)
     - vbnc
   * - M11, M12
     - PMOS 80/1 um; 80/0.5 um, ng 8
     - vbn branch source and cascode (8 Iu)
   * - M13
     - NMOS 40/0.5 um, ng 8
     - replica cascode on vbnc
   * - M14
     - NMOS 56/1.4 um, ng 8
     - replica sink, vbn
   * - M5
     - NMOS 4/1 um
     - enable switch in the common NMOS source
   * - M26
     - NMOS 5/0.5 um
     - enable switch under M2
   * - M15 to M20, C1
     - PMOS and NMOS 1/0.5 um, M19 2/1 um, cap_cmim 6 by 6 um
     - start-up
   * - M21 to M25
     - 1/0.5 um (M25 2/0.5 um)
     - power-down clamps

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdda
     - inout
     - analog supply
   * - vss
     - inout
     - ground
   * - pwr_en
     - in
     - high to power the bias
   * - pwr_enb
     - in
     - complement of pwr_en
   * - vbp
     - out
     - gate of PMOS source units (10/1 um carry Iu)
   * - vbpc
     - out
     - gate of PMOS cascodes
   * - vbnc
     - out
     - gate of NMOS cascodes
   * - vbn
     - out
     - gate of NMOS sink units (7/1.4 um carry Iu)

Operating point
---------------

The figures below are from the schematics, run with `signoff sim signoff/sagwake.toml bias_op --schematic --corner tt,ss_cold,ff_hot`. The bench (benches/blocks/bias_op.sp) loads the bias with sagwake_core, holds pre and p1 high with the outputs reset to vcm through rppd and the OTA inputs at vss, steps pwr_en at 100 ns and reads the values at 3 us. The bias takes vdda through a 0 V meter, so its supply current is read alone. Iu is read, as in bias_start, from one cascoded source unit and one cascoded sink unit with their drains held at 0.6 V. The input-pair gm is the mean of M1 and M2.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - Iu, source unit (uA)
     - 4.92
     - 3.27
     - 7.12
   * - Iu, sink unit (uA)
     - 4.99
     - 3.31
     - 7.36
   * - bias supply current (uA)
     - 69.8
     - 46.9
     - 100.0
   * - vbp (V)
     - 0.754
     - 0.591
     - 0.925
   * - vbpc (V)
     - 0.553
     - 0.441
     - 0.667
   * - M6 source below vdda (V)
     - 0.197
     - 0.147
     - 0.253
   * - vbnc (V)
     - 0.486
     - 0.493
     - 0.484
   * - vbn (V)
     - 0.276
     - 0.328
     - 0.225
   * - replica sink drain (V)
     - 0.165
     - 0.120
     - 0.185
   * - OTA folding node (V)
     - 0.164
     - 0.121
     - 0.185
   * - OTA input device gm (uS)
     - 532
     - 454
     - 599

The current moves with temperature and rppd as expected for a weak-inversion beta multiplier, while the input pair's gm stays within -15 % and +13 % of its tt value. The OTA's folding node is set by its own boost amplifier and sits within 1 mV of the replica's drain, so the sinks copy vbn with a small drain-voltage error.

Start-up
--------

The zero-current state has vbp at vdda and vn at vss. M17 injects current into vn while the node kick is low, and M19, a small copy of the vbp source, pulls kick to vdda once the loop conducts. M17 then has no gate drive and the branch carries only leakage. M20 clears kick while the bias is powered down. When the supply ramps with pwr_en already high nothing drives kick, so C1 keeps it near vss against the coupling from M17 and M19.

After a step on pwr_en, M3b pulls vbp down from vdda with twice the kick current, and M3 joins in once vbp has brought vbnc up through M8 and M9. The kick stays on until M19 has lifted kick, and M1 then carries two to three times its final current. The vbp loop recovers from that overshoot with the gate capacitance on vbp (mostly the OTA's sources and M11) against the diode's gm, damped by the drain conductance of M3b, and this recovery sets most of settle_ns (310 ns at ss_cold in bias_start, on the extracted core). vbpc and vbnc follow the overshoot and recover more slowly, but the probe currents depend on them 20 to 50 times less per mV than on vbp and vbn.

Power-down
----------

With pwr_en low, M21 and M22 hold vbp and vbpc at vdda, M24 and M25 hold vbnc and vbn at vss, and M23 ties vn to the common NMOS source. Every vdda path then passes two off devices (M2 and M26, M3, M3b or M7 and M5, the source and cascode in the vbnc and vbn branches, M15 and M16 ahead of M17, M18 and M19 ahead of kick).

M23 goes to the common source rather than to vss. With vn at vss the common source rises by a few tens of mV on the leakage of M3, M3b and M7, and M4 then conducts backwards into vn at zero gate voltage.

Verification
------------

benches/bias_start.sp (bench bias_start in signoff/sagwake.toml) runs two copies of the bias with sagwake_core as load (pre and p1 high, p2 low, outputs reset to vcm through rppd, OTA inputs at vss). One gets a 1 ns step on pwr_en, the other a supply ramp from 0 to vdd over 20 us with pwr_en high. The bias current is read as the current of one cascoded source unit and one cascoded sink unit. settle_ns is the time from pwr_en crossing 0.5 V until both stay within 1 % of their final values, and ramp_error_pct is the larger error of the ramped copy against those final values. Any missed measure suppresses both figures. The transient takes steps of 2 ns at most. It ran at
1 ns steps until the common-mode issue, which took four times as long over the 22 us of the
ramp, and settle_ns moved by 0.2 to 0.4 ns (284, 310 and 272 ns at tt, ss_cold and ff_hot in the
clean-clone CI of that issue, against 284, 310 and 273 ns before).

benches/blocks/bias_pd.sp (bench bias_pd) holds pwr_en low and gives the bias and the core supplies of their own. The phases are held in p1 with pre low, the outputs are reset to vcm through rppd and the OTA inputs sit at vss. The currents are averaged from 1.5 to 3 us of a transient that starts from the power-down operating point.

settle_ns and ramp_error_pct below are from `signoff run signoff/sagwake.toml` as CI runs it, with the bias drawn and extracted and the OTA and CMFB extracted in the load. The power-down currents are from the schematics, run with `signoff sim signoff/sagwake.toml bias_pd --schematic --corner tt,ss_cold,ff_hot`.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - settle_ns
     - 400 max
     - 293
     - 319
     - 282
   * - ramp_error_pct
     - 1 max
     - 0
     - 0
     - 0.00001
   * - bias power-down current (nA)
     - 
     - 1.46
     - 0.069
     - 43.9
   * - core power-down current (nA)
     - 
     - 0.42
     - 0.003
     - 31.1

Before the bias was drawn, with its wire-load estimates in the schematic, the same run gave 284, 310 and 272 ns. The drawn bias's wiring adds 9 to 10 ns.

The bias and core together draw 75 nA at ff_hot when powered down, against the stage's limit of 500 nA (powerdown_current).

With the start-up device disabled (M17's gate tied to vdda), a design-time scratch run that is not kept gave settle_ns = 311 at tt and 1483 at ss_cold, where leakage and the charge left on vn start the loop late, and at ss_cold the ramped copy stayed at zero current (ramp_error_pct = 100). At tt and ff_hot the ramped copy still started from leakage, so the ramp figure alone does not show the start-up branch at those corners. The planted fault kick_cap_to_vdda (the kick capacitor returned to vdda, so the kick node rises with a slow supply) is a related case: bias_ramp then read 100 % at ss_cold and 0 % at tt and ff_hot (bias_start at the three corners on a patched copy, schematics).

Layout
------

.. image:: sagwake_bias_layout.png

The cell is drawn by layout/sagwake_bias.py, which places the kit's PCells one at a time and draws every wire at explicit coordinates. Every transistor is split into one-finger units, which LVS merges again. The rows run from the top down, with a tie along each, Metal2 tracks over the active for the drains and sources and under it for the gates. Every net has one Metal3 riser in a channel on the left of the rows, and every port is labelled on its riser. The rows, from the top:

- the multiplier pair, M1 and M2 in a common centroid (D M1, M2 M2, M1, M2 M2, M1 D). Each M2 pair stands in its own well on nr and each M1 group in a well on vdda, 2.4 um apart.
- the vbp sources, M8 on the centre of eight M11 units (D M11 x4 M8 M11 x4 D)
- the vbpc cascodes, M9 and M6 on the centre of eight M12 units (D M12 x4 M9 M6 M12 x4 D)
- the start-up and power-down devices, PMOS (M15 to M19, M21, M22) above NMOS (M20, M23 to M25, M5), with the kick capacitor C1 to their right
- the NMOS cascodes on vbnc, M28 and M10 on the centre of eight M13 units (D M13 x4 M28 M28 M10 M28 M28 M13 x4 D), and M26 beyond the right dummy
- the replica sink, eight M14 units between dummies
- the branch mirror, M4 in the middle of M3, M3b and M7 (D M3b M3 M4 M7 M3b D)
- the resistors in one row of 0.5 um segments at a 1.4 um pitch, R3 as ten segments of 7.255 um, R1 as four of 7.795 um in the middle and R2 as ten of 6.755 um, with a dummy segment at each end whose heads go to vss

Each segment brings two heads of 70 ohm (the kit's rzspec over the width), so the segments are shortened until a resistor with its extra heads has the value of the earlier single body (16.6, 38.7 and 36.1 kohm at 260 ohm/sq). The schematic draws each resistor as the same chain of segments (R1[3:0], R3[9:0], R2[9:0]), so the schematic and the layout carry the same heads and LVS compares the merged lengths. The script draws EXTBlock (111/0) over each body as well, because Magic writes rppd without it. The cell is 47.9 by 100.7 um (4820 um2).

The wells break the unit pitch in the multiplier row, so M1 and M2 share a centroid but their units do not all see the same neighbours. C1 keeps its 6 by 6 um, and every device keeps its size in the schematic.

Layout checks
~~~~~~~~~~~~~

signoff/sagwake_bias.toml is a configuration of kind analog for this cell alone. Its bench is bias_start, with the OTA and CMFB from their schematics in the load (benches/leaf_schematics.inc), and it judges bias_start and bias_ramp on the extracted cell at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - DRC errors, kit deck (signoff drc)
     - 0
   * - LVS (signoff lvs)
     - match
   * - Extracted wiring capacitance (fF, signoff pex)
     - 340
   * - LU.b and wide-metal violations (scripts/layout_rules.py)
     - 0

The extracted figures are from ``signoff run signoff/sagwake_bias.toml -j 3`` (SIGNOFF PASS), and the schematic figures from ``signoff sim signoff/sagwake_bias.toml bias_start --corner tt,ss_cold,ff_hot --schematic -j 3``, both with the resistors in segments and the OTA and CMFB from their schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Netlist
     - tt
     - ss_cold
     - ff_hot
   * - settle_ns
     - 400 max
     - extracted
     - 300.7
     - 329.6
     - 288.9
   * - settle_ns
     - 400 max
     - schematic
     - 290.3
     - 318.3
     - 278.0
   * - ramp_error_pct
     - 1 max
     - extracted
     - 0
     - 0
     - 0
   * - ramp_error_pct
     - 1 max
     - schematic
     - 0
     - 0
     - 0
   * - probe_p_ua (uA)
     -
     - extracted
     - 4.924
     - 3.270
     - 7.110
   * - probe_p_ua (uA)
     -
     - schematic
     - 4.924
     - 3.270
     - 7.110
   * - probe_n_ua (uA)
     -
     - extracted
     - 4.989
     - 3.309
     - 7.349
   * - probe_n_ua (uA)
     -
     - schematic
     - 4.989
     - 3.309
     - 7.349

The extraction adds 10 to 11 ns to settle_ns at every corner and leaves the currents as they are. The largest wire loads are 66 fF on vbp, 48 fF on vbn, 39 fF on vbpc and 32 fF on vbnc (coupling included), against the 10, 10, 5 and 5 fF estimated before. The currents are within 0.2 % of those of the single-body resistors (4.925, 3.266 and 7.121 uA for probe_p before the cell was drawn).

Supply sensitivity
------------------

benches/blocks/bias_psr.sp (bench bias_psr) starts the bias with the wake-up load of bias_start, steps vdda by 50 mV at 3 us and reads vdda - vbp and vbn just before the step and 2 us after it. The figures are from the schematics, with `signoff sim signoff/sagwake.toml bias_psr --schematic --corner tt,ss_cold,ff_hot -j 3`. The earlier bias, with all three mirror units of 5/2 um on vbp and R1 of 42.2 um, was run with the same command on a copy of the project at that bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vdda - vbp (mV)
     - 446.2
     - 488.5
     - 394.7
   * - change of vdda - vbp for the step (mV)
     - 1.16
     - 1.34
     - 0.99
   * - change of vbn for the step (mV)
     - 0.86
     - 1.00
     - 0.81
   * - earlier bias, vdda - vbp (mV)
     - 447.6
     - 486.2
     - 399.2
   * - earlier bias, change of vdda - vbp (mV)
     - 2.44
     - 2.67
     - 2.18
   * - earlier bias, change of vbn (mV)
     - 1.79
     - 1.97
     - 1.76

The new bias keeps vdda - vbp at tt within 1.5 mV of the earlier one. It gives 2.3 mV more at ss_cold and 4.5 mV less at ff_hot, so the OTA carries a little more current at the slow corner and a little less at the fast one.

Design failures
---------------

Unless an entry names its command, the figures in this section are from design-time scratch runs on the schematics of earlier versions, which are not kept.

- The first R1 (0.5/20 um) gave 12.5 uA per unit instead of 5 uA. The reference device runs near weak inversion, so the current scales closer to 1/R than to 1/R squared. R1 was lengthened.
- With a single-unit M1 at 5 uA, settle_ns was 413 ns at tt (stand-in load). The beta-multiplier loop recovers slowly from the start-up overshoot with the 2 to 3 pF of OTA gates on vbp. M1, M2, M3 and M4 were doubled to two units per branch, which gave 278 ns.
- The replica sink with 5 um fingers (40/2 um, ng 8) made the sink units carry 7.1 uA against 5.4 uA in the source units. The weak-inversion sink is sensitive to finger width, so M14 was redrawn with the OTA's 10 um fingers.
- The first cut drew 161 nA from vdda at ff_hot when powered down. The leak ran from vbp and vbpc through M3 and M7 into the common source and backwards through M4 into vn, which M23 held at vss. M23 now ties vn to the common source and M5 was narrowed to 4/1 um, which gave 48 nA (48.2 nA in bias_pd). M26 had been added just before, because the M2 branch had only one off device, and did not change the figure.
- With the earlier OTA and CMFB extracted, bias_start read 365 ns at ss_cold (`signoff run signoff/sagwake.toml`), against our goal of 300 ns. A fit of t0 + K/N over the vbn branch's unit count N put t0 near 220 ns, so most of the time was the multiplier's own start and not the precharge load. With the lighter load (OTA sinks of 15 units of 5/1 um a side, Cc 9 by 9 um, Cs 6.5 by 6.5 um) the schematics gave 236, 286 and 206 ns at tt, ss_cold and ff_hot (`signoff sim signoff/sagwake.toml bias_start --corner tt,ss_cold,ff_hot --schematic`), and 218, 264 and 190 ns with four units in the vbn branch (the same command on a variant). The waveforms at ss_cold showed M3 slewing vbp with the 13 uA kick for about 50 ns. The kick stayed on until about 90 ns, M1 peaked at twice its final current, and the current then fell back into the 1 % band with a time constant of 39 ns. The core was changed from two equal branches of 2 Iu to three diode units against one (M1, M2, M3, M4 and R1 in the table). It still draws 4 Iu, the time constant fell to 29 ns, and the same command gave 198, 230 and 181 ns. The bias draws 1.2 uA more at tt (69.8 against 68.6 uA in bias_op, 43.9 against 43.3 uA at ss_cold and 103.3 against 101.3 uA at ff_hot). The M2 branch carries about 20 % less per unit than M1, because M3's drain sits on vbp and M4's on vn, and one of its units moved to M1. The other attempts below used a scratch copy of bias_start with the step copy only (settle_ns equal to the testbench's within 0.01 ns) and a scratch copy of bias_op for the currents, on the schematics, and give settle_ns at tt, ss_cold and ff_hot:

  - M19 wider, so that the kick ends earlier: 10/0.5 um with M18 at 2/0.5 um gave 138, 198 and 154 ns, and 12/0.5 um gave 160, 157 and 165 ns. The current then reaches its final value from below, which is slow at low current, and small changes move it across the band (10/1 um gave 180, 243 and 83 ns). 12/0.5 um read 260 ns at ss_hot_low. Rejected as fragile.
  - The vbpc branch at two units with half of R3 (one unit more): 235, 286 and 203 ns.
  - M1 and M3 at four units against two in M2 and M4 (6 Iu, 10.0 uA more at tt): 175, 210 and 156 ns.
  - Four diode units against one (5 Iu, 6.7 uA more): 188, 215 and 174 ns.
  - Two diode units against one (3 Iu, 3.5 uA less): 234, 274 and 211 ns, and 215, 240 and 201 ns with M15 to M17 at 4/0.5 um.
  - M15 to M17 at 4/0.5 um with the two equal branches gave 216, 249 and 196 ns, and with three units against one 181, 202 and 171 ns. The probe currents then peaked at six times their final value and the supply at 1.8 mA at ff_hot, against 1.0 mA with the present kick and 0.6 mA before.
  - M3, M4 and M7 at 5/1 um units with three units against one: 160, 194 and 141 ns, but Iu rose by 6 % at tt and moved differently over the corners.

  As a stand-in for the extracted wiring, 300 fF on vbp and 150 fF on each of vbpc, vbnc and vbn added 15 to 24 ns (216, 254 and 196 ns), against 19 to 32 ns before. The nine crossings read 167 to 238 ns (ss_hot_low) with `signoff sim crossings/sagwake_crossings.toml bias_start --schematic`, against 200 to 277 ns for the earlier netlist in the same decks, and bias_ramp stayed below 0.0001 % at all of them. With the OTA's sinks later at 7/1.4 um and the OTA and CMFB extracted, bias_start read 196, 225 and 179 ns at tt, ss_cold and ff_hot (`signoff run signoff/sagwake.toml`), before the mirror change of the next entry.
- The multiplier's current followed the supply through the drain of the mirror's output units on vbp (2.4 mV of vdda - vbp for a 50 mV step at tt). A cascode on all three units with an ideal 0.6 V gate took it to 0.2 mV, and with M2 cascoded as well to 0.1 mV. A cascode on M2 alone gave 2.0 mV. Lengthening the mirror to 10/4 um units without a cascode gave 2.1 mV, but raised Iu at the slow corner against tt. With all three units under a cascode on vbnc and 5/4 um units (R1 27.2 um), the step gave 0.30 mV at every corner and the currents matched the earlier bias at all three corners, but the start-up recovered with a longer time constant and settle_ns rose to 405 ns at ss_cold (with a kick into vbnc, which M3 then needs before it can pull vbp down). Stronger or weaker kicks and a gate from a resistor above M4 in place of vbnc did not bring it below 405 ns, and 5/6 um units took it to 511 ns. With one unit under the cascode and two on vbp it read 302 to 308 ns, and with two under the cascode 344 ns. The design keeps one (1.16 mV for the step, bias_start 310 ns at ss_cold). These were runs of bias_psr and of a scratch copy of bias_start (step copy only) on the schematics of each variant at tt, ss_cold and ff_hot, and the variants are not kept.
- With R1, R2 and R3 drawn as segments adding up to the schematic's single bodies (four of 8 um, ten of 7.5 um and ten of 7 um), the extracted cell gave 2.9 to 3.2 % less unit current than the schematic at every corner (4.774 against 4.925 uA at tt). Each segment adds the two heads of its own contacts, 420 ohm more on R1. The segments were shortened to make up for the heads, and the schematic now draws the same segments.
- Once the bias was simulated from its extraction, the planted fault kick_cap_to_vdda was no longer caught (``signoff run signoff/sagwake.toml``: no item of bias_ramp went from pass to fail), because its patch changed only the schematic. The patch now returns the kick capacitor to vdda in the schematic and the layout alike, which still matches in LVS and fails bias_ramp at ss_cold (99.998 %, ``signoff run signoff/sagwake_bias.toml`` on a patched copy).
- The first bias_start run in the cell's own configuration stopped with an unknown subcircuit sagwake_ota. That configuration lists the bias alone, and the testbench took the OTA and CMFB only from the whole stage's cells. bias_start.sp now includes benches/leaf_schematics.inc, whose copies signoff drops in the whole-stage configuration.
