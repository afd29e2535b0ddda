sagwake_bias
============

Design
------

The bias is a PMOS beta multiplier on rppd. M1 is a diode of two vbp units and M2 is four times wider, with R1 in its source and its own well tied to that source. The NMOS pair M3 and M4 forces equal currents in the two branches. At 5 uA per vbp unit the kit's lv PMOS runs in weak to moderate inversion, so the reference current follows roughly n kT/q ln(4)/R1 and the gm of a device in the same region follows 1/R1.

The four outputs are made from that reference:

- vbp is the gate of M1, whose fingers have the width of the OTA's source unit (10 um by 1 um), so every OTA source unit carries the unit current Iu.
- vbpc comes from M6, a PMOS cascode unit whose source sits Iu R3 below vdda (about 0.19 V at tt).
- vbnc comes from M10, an NMOS cascode unit whose source sits Iu R2 above vss.
- vbn is the gate of a replica sink M14 (eight sink units) under a cascode M13 on vbnc. The sink's gate is taken from the cascode's drain, so the loop sets vbn for exactly the current from M11 and M12 with the sink drain held at the folding-node level.

The vbn branch carries eight units (40 uA at tt), because it charges the wake-up load through the CMFB precharge switch while pre is high (vcmfb with every sink gate of the OTA, about 5 pF, and Cc and Cs), and because its mismatch sets the precharge level and with it the first output's common mode (the common-mode spread note). With four units bias_start read 474 ns at ss_cold once every sink was on vcmfb. The sinks of M14 use 10 um fingers like the OTA's sinks. In weak inversion a 5 um finger carries noticeably more current than half a 10 um finger, so the finger width must match the OTA's.

Every output net has an estimated wire load of 5 to 10 fF (capa.sym).

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - M1
     - PMOS 20/1 um, ng 2
     - reference diode, vbp (two source units)
   * - M2
     - PMOS 80/1 um, ng 8
     - K = 4 device, well on its source
   * - R1
     - rppd 0.5/21 um (10.9 kohm nominal)
     - sets Iu
   * - M3, M4
     - NMOS 20/2 um, ng 4
     - branch mirror
   * - M7
     - NMOS 10/2 um, ng 2
     - vbpc branch sink (Iu)
   * - M6, R3
     - PMOS 10/0.5 um; rppd 0.5/75 um (38.7 kohm nominal)
     - vbpc
   * - M8, M9
     - PMOS 10/1 um; 10/0.5 um
     - vbnc branch source and cascode (Iu)
   * - M10, R2
     - NMOS 5/0.5 um; rppd 0.5/70 um (36.1 kohm nominal)
     - vbnc
   * - M11, M12
     - PMOS 80/1 um; 80/0.5 um, ng 8
     - vbn branch source and cascode (8 Iu)
   * - M13
     - NMOS 40/0.5 um, ng 8
     - replica cascode on vbnc
   * - M14
     - NMOS 80/2 um, ng 8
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
     - gate of NMOS sink units (10/2 um carry Iu)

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
     - 5.00
     - 3.09
     - 7.47
   * - Iu, sink unit (uA)
     - 5.06
     - 3.13
     - 7.75
   * - bias supply current (uA)
     - 68.6
     - 43.3
     - 101.3
   * - vbp (V)
     - 0.752
     - 0.594
     - 0.921
   * - vbpc (V)
     - 0.569
     - 0.466
     - 0.675
   * - M6 source below vdda (V)
     - 0.185
     - 0.130
     - 0.247
   * - vbnc (V)
     - 0.489
     - 0.483
     - 0.499
   * - vbn (V)
     - 0.257
     - 0.304
     - 0.211
   * - replica sink drain (V)
     - 0.165
     - 0.113
     - 0.179
   * - OTA folding node (V)
     - 0.165
     - 0.114
     - 0.180
   * - OTA input device gm (uS)
     - 513
     - 423
     - 593

The current moves with temperature and rppd as expected for a weak-inversion beta multiplier, while the input pair's gm stays within -18 % and +16 % of its tt value. The OTA's folding node is set by its own boost amplifier and sits within 1.2 mV of the replica's drain, so the sinks copy vbn with a small drain-voltage error.

Start-up
--------

The zero-current state has vbp at vdda and vn at vss. M17 injects current into vn while the node kick is low, and M19, a small copy of the vbp source, pulls kick to vdda once the loop conducts. M17 then has no gate drive and the branch carries only leakage. M20 clears kick while the bias is powered down. When the supply ramps with pwr_en already high nothing drives kick, so C1 keeps it near vss against the coupling from M17 and M19.

Power-down
----------

With pwr_en low, M21 and M22 hold vbp and vbpc at vdda, M24 and M25 hold vbnc and vbn at vss, and M23 ties vn to the common NMOS source. Every vdda path then passes two off devices (M2 and M26, M3 or M7 and M5, the source and cascode in the vbnc and vbn branches, M15 and M16 ahead of M17, M18 and M19 ahead of kick).

M23 goes to the common source rather than to vss. With vn at vss the common source rises by a few tens of mV on the leakage of M3 and M7, and M4 then conducts backwards into vn at zero gate voltage.

Verification
------------

benches/bias_start.sp (bench bias_start in signoff/sagwake.toml) runs two copies of the bias with sagwake_core as load (pre and p1 high, p2 low, outputs reset to vcm through rppd, OTA inputs at vss). One gets a 1 ns step on pwr_en, the other a supply ramp from 0 to vdd over 20 us with pwr_en high. The bias current is read as the current of one cascoded source unit and one cascoded sink unit. settle_ns is the time from pwr_en crossing 0.5 V until both stay within 1 % of their final values, and ramp_error_pct is the larger error of the ramped copy against those final values. Any missed measure suppresses both figures.

benches/blocks/bias_pd.sp (bench bias_pd) holds pwr_en low and gives the bias and the core supplies of their own. The phases are held in p1 with pre low, the outputs are reset to vcm through rppd and the OTA inputs sit at vss. The currents are averaged from 1.5 to 3 us of a transient that starts from the power-down operating point.

settle_ns and ramp_error_pct below are from `signoff run signoff/sagwake.toml`, with the OTA and CMFB extracted in the load. The power-down currents are from the schematics, run with `signoff sim signoff/sagwake.toml bias_pd --schematic --corner tt,ss_cold,ff_hot`.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - settle_ns
     - 400 max
     - 216
     - 365
     - 193
   * - ramp_error_pct
     - 1 max
     - 0.00002
     - 0
     - 0
   * - bias power-down current (nA)
     - 
     - 1.66
     - 0.070
     - 52.3
   * - core power-down current (nA)
     - 
     - 0.37
     - 0.002
     - 27.9

The bias and core together draw 80 nA at ff_hot when powered down, against the stage's limit of 500 nA (powerdown_current).

With the start-up device disabled (M17's gate tied to vdda), a design-time scratch run that is not kept gave settle_ns = 1219 at tt, where leakage starts the loop late, and at ss_cold the bias stayed at zero current with ramp_error_pct = 38440. At tt the ramped copy still started from leakage, so the ramp figure alone does not show the start-up branch at that corner. The planted fault kick_cap_to_vdda (the kick capacitor returned to vdda, so the kick node rises with a slow supply) is a related case: bias_ramp then read 100 % at ss_cold and 0 % at tt and ff_hot (bias_start at the three corners on a patched copy, schematics).

Design failures
---------------

The figures in this section are from design-time scratch runs on the schematics of earlier versions, which are not kept.

- The first R1 (0.5/20 um) gave 12.5 uA per unit instead of 5 uA. The reference device runs near weak inversion, so the current scales closer to 1/R than to 1/R squared. R1 was lengthened.
- With a single-unit M1 at 5 uA, settle_ns was 413 ns at tt (stand-in load). The beta-multiplier loop recovers slowly from the start-up overshoot with the 2 to 3 pF of OTA gates on vbp. M1, M2, M3 and M4 were doubled to two units per branch, which gave 278 ns.
- The replica sink with 5 um fingers (40/2 um, ng 8) made the sink units carry 7.1 uA against 5.4 uA in the source units. The weak-inversion sink is sensitive to finger width, so M14 was redrawn with the OTA's 10 um fingers.
- The first cut drew 161 nA from vdda at ff_hot when powered down. The leak ran from vbp and vbpc through M3 and M7 into the common source and backwards through M4 into vn, which M23 held at vss. M23 now ties vn to the common source and M5 was narrowed to 4/1 um, which gave 48 nA (48.2 nA in bias_pd). M26 had been added just before, because the M2 branch had only one off device, and did not change the figure.
