sagwake_phase
=============

Design
------

The phase drivers are static CMOS on vddd, built from the kit's sg13_lv devices. They derive the switch phases from the bench clock and the sequencer's pre and g4 signals.

- p1 = phi1 OR pre, made as NOR(phi1, pre) followed by NOR with p2, so p1 cannot rise until p2 is low.
- p1d rises with p1 and falls 1.5 to 4 ns after it. A delayed copy of p1 is made by an inverter (2 um and 3 um), an rppd resistor (0.5 um by 36.5 um, body on vss) into a 100 fF cap_cmim, and a second inverter. p1d is p1 OR the delayed copy. The lower bound keeps p1d up until p1's switches are off, four times the slowest p1 edge (0.35 ns, 10 to 90 %), and the upper bound keeps 16 ns of the clock's 20 ns non-overlap between p1d and p2.
- p2 = phi2 AND NOT pre AND NOT p1d, made as one NOR3 of phi2 inverted, pre and p1d. pre enters the gate directly, so a pre edge is a single input change and cannot produce a hazard on p2.
- p2f = p2 AND NOT g4 and p2s = p2 AND g4 select where Cx goes in phase 2 (p2f at gain 2, p2s at gain 4). Each is made as a NAND2 of the NOR3 output and g4 inverted or g4, so both lie inside p2.

The two feedback inputs (p2 into the p1 gate, p1d into the p2 gate) keep the phases apart when pre moves in the middle of a phase, since pre is asynchronous to the clock. In normal operation they change nothing, because the clock already has 20 ns of non-overlap.

p2f and p2s are taken from the NOR3 output and not from p2, so they put no load on p2, which is an input of the p1 gate. They rise and fall one gate after p2. When pre rises in phase 2, p1 rises three gates after p2 falls, so p2f and p2s are low before p1 rises. They rise after p2, so their gap to p1d is wider than p2's.

g4 must change only while p2 is low. The sequencer registers it on phi1 rising, and during phase 1 the NOR3 output holds both NAND2 outputs high, so a change of g4 cannot produce a pulse on p2f or p2s. During pre, p2 is low and so are both.

Each of the five phases and its complement come from one logic net through a pair stage. One branch is an inverter and the other a pass gate that is always on, and a pair of small cross-coupled inverters between the two branches pulls their edges together. Each branch then drives its output through one large inverter.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vddd, vss
     - supply
     - logic supply and ground
   * - phi1, phi2
     - input
     - two-phase clock
   * - pre
     - input
     - precharge, holds p1 and p1d high and p2, p2f and p2s low
   * - g4
     - input
     - gain select from the sequencer, high for gain 4, changes in phase 1 only
   * - p1, p1b
     - output
     - phase 1 and complement
   * - p1d, p1db
     - output
     - phase 1 with delayed falling edge, and complement
   * - p2, p2b
     - output
     - phase 2 and complement
   * - p2f, p2fb
     - output
     - phase 2 while g4 is low (Cx in the feedback), and complement
   * - p2s, p2sb
     - output
     - phase 2 while g4 is high (Cx to vcm), and complement

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS W (fingers)
     - PMOS W (fingers)
     - Reason
   * - NOR2 and inverters in the logic
     - 0.5 um
     - 2 um series, 1 um in inverters
     - small internal loads
   * - NOR3 for p2
     - 0.5 um
     - 3 um series
     - three PMOS in series at 1.08 V
   * - NAND2 for p2f and p2s
     - 1 um series
     - 2 um on the NOR3 output, 1 um on g4
     - p2f and p2s fall soon after p2
   * - pair inverter and pass gate
     - 1 um
     - 2 um
     - similar delay in both branches
   * - cross-coupled alignment inverters
     - 0.3 um
     - 0.6 um
     - weak, so they align edges without slowing them
   * - output inverters, p1 p1b
     - 4 um (2)
     - 8 um (4)
     - 150 fF in under 1 ns at ss_cold
   * - output inverters, p1d p1db
     - 4 um (2)
     - 8 um (4)
     - 225 fF in under 1 ns at ss_cold
   * - output inverters, p2 p2b
     - 6 um (3)
     - 12 um (6)
     - 200 fF in under 1 ns at ss_cold
   * - output inverters, p2f p2fb p2s p2sb
     - 2 um (1)
     - 4 um (2)
     - 75 fF in under 1 ns at ss_cold

Every device has L = 0.13 um. g4 is inverted by a 0.5 um and 1 um pair. Up to the layout each output carried a 10 fF wire load estimate in the schematic. The estimates were removed when the cell was drawn, since the extraction now carries the wiring.

The loads follow the switch network, where a transmission gate has an 8 um NMOS and a 24 um PMOS. We allow 37.5 fF on each phase line for every gate it drives, as the earlier 150 fF for p1d's four gates did. p1d and p1db now drive six gates, since Cx is sampled too, so 225 fF. p2f, p2fb, p2s and p2sb drive two gates each (Cx to the opposite output, or to vcm, one per side), so 75 fF. The allowance was checked against one transmission gate simulated on its own, with both terminals at 0.3, 0.54 and 0.8 V, at tt, ss_cold, ff_hot and at -20 C with 1.32 V in the slow and fast corners. Its gate charge over a full swing was at most that of 13 fF on the NMOS gate and 26 fF on the PMOS gate. That run was a scratch deck (/tmp/runs/phase/gatecap) and is not kept as a testbench.

The NAND2 gates add 6 um of gate to the NOR3 output, where 3 um was before, which slows p2 by 0.04 to 0.11 ns across the corners against the figures recorded before g4 was added (same bench loads on p2). p1d's drivers keep their size at the heavier load, and the resistor was shortened to keep p1d's delay centred (see the design failures below).

Results
-------

The figures are from the schematic with the 10 fF wire load estimates, made by run r3 of bench ``phase`` (benches/blocks/phase.sp) with ``signoff sim signoff/sagwake.toml phase --corner tt,ss_cold,ff_hot -j 2 --out /tmp/runs/phase/r3``. vddd is fed from the corner's supply, which it equals at every corner. The bench drives phi1, phi2, pre and g4 from sources with 1 ns edges through 100 ohm, with 2 MHz clock phases of 230 ns and 20 ns of non-overlap (phi1 rising 20 ns into each period). It loads p1 and p1b with 150 fF each, p1d and p1db with 225 fF each, p2 and p2b with 200 fF each and p2f, p2fb, p2s and p2sb with 75 fF each.

g4 moves 2 ns after a phi1 rising edge, as the sequencer's flop does. It is low up to 1.02 us, high up to 2.52 us, low up to 3.52 us and high after. pre moves as follows.

- It rises in the middle of phi2 at 1.4 us, with g4 high, and falls at a phi1 rising edge (2.02 us).
- It rises in the middle of phi1 (2.6 us) and falls in phi2 (2.8 us), with g4 low.
- It rises in phi2 at 3.4 us, with g4 low, and falls in phi2 at 3.8 us, with g4 high.

Delays and skews are taken at 50 % of vddd, with phi1 and phi2 read at the cell's pins. p1, p1d, p2 and p2f are taken in the second clock cycle and p2s in the fifth (from 2.01 us). Edges are taken from 10 % to 90 % in the same cycles, over all ten outputs. The gaps between phases are taken at 10 % of vddd. The unselected gain phase must stay below 10 % of vddd, and its complement above 90 %, for as long as g4 holds, and any excursion past that counts as a missed event, which fails the run. The highest p2 is taken from 2.01 to 2.10 us and from 2.59 to 2.70 us. The average current is taken over one period from 0.52 us and the peak over the whole run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - phi1 to p1, rise / fall (ns)
     - 0.69 / 0.59
     - 1.04 / 0.98
     - 0.49 / 0.41
   * - phi2 to p2, rise / fall (ns)
     - 0.74 / 0.74
     - 1.17 / 1.18
     - 0.51 / 0.55
   * - phi2 to p2f, rise / fall (ns)
     - 0.94 / 0.84
     - 1.49 / 1.33
     - 0.67 / 0.62
   * - phi2 to p2s, rise / fall (ns)
     - 0.94 / 0.84
     - 1.49 / 1.33
     - 0.67 / 0.62
   * - p1d rise after p1 rise (ns)
     - 0.37
     - 0.59
     - 0.28
   * - p1d fall after p1 fall (ns)
     - 2.69
     - 3.84
     - 2.08
   * - Largest skew to complement, p1 p1d p2 (ns)
     - 0.021
     - 0.040
     - 0.015
   * - Skew to complement, p2f / p2s (ns)
     - 0.015 / 0.016
     - 0.026 / 0.025
     - 0.007 / 0.007
   * - Slowest 10-90 % edge (ns)
     - 0.24
     - 0.34
     - 0.19
   * - p1d low to p2 rising, normal cycle (ns)
     - 17.3
     - 16.1
     - 17.9
   * - p1d low to p2f / p2s rising, normal cycle (ns)
     - 17.5 / 17.5
     - 16.4 / 16.4
     - 18.0 / 18.0
   * - p2 low to p1 rising, pre rising in phi2 (ns)
     - 0.32
     - 0.52
     - 0.20
   * - p2s low to p1 rising, pre rising in phi2, 1.4 us (ns)
     - 0.22
     - 0.36
     - 0.13
   * - p2f low to p1 rising, pre rising in phi2, 3.4 us (ns)
     - 0.22
     - 0.36
     - 0.13
   * - p1d low to p2 rising, pre falling in phi2, 2.8 us (ns)
     - 0.38
     - 0.64
     - 0.23
   * - p1d low to p2f rising, pre falling in phi2, 2.8 us (ns)
     - 0.58
     - 0.96
     - 0.39
   * - p1d low to p2s rising, pre falling in phi2, 3.8 us (ns)
     - 0.58
     - 0.96
     - 0.39
   * - Largest excursion of the unselected gain phase or its complement (uV)
     - 59
     - 50
     - 74
   * - Highest p2 across pre edges in phase 1 (uV)
     - 3.6
     - 2.6
     - 8.8
   * - Average vddd current over one cycle (uA)
     - 5.0
     - 4.4
     - 6.2
   * - Peak vddd current (mA)
     - 2.4
     - 1.4
     - 3.4

The figures above are those of the design before the layout (47.6 um resistor, 0.5 um and 1 um inverter on it), whose p1d delay spread by 1.85 to 1 across the three corners against a window of 2 to 4 ns. The drawn cell (Layout) has the wider driver and the shorter resistor, and its delay spreads 1.92 to 1 inside the window of 1.5 to 4 ns.

No row of the specification's limits reads this bench. Its p1d delay is passed to the stepped model by the model bench. The 1.08 V, 85 C and 1.32 V, -20 C crossings were not run.

Layout
------

.. image:: sagwake_phase_layout.png

The cell is drawn by layout/sagwake_phase.py as two standard-cell-like row pairs, each an NMOS row under a PMOS row in one well strip, with a ptap1 rail under the NMOS row and a 1 um ntap1 rail over the PMOS row. Every transistor is its own kit PCell with the schematic's width and fingers, and each column holds the NMOS and PMOS of one gate input, joined in poly between the rows. Source and drain strips run down (NMOS) or up (PMOS) to Metal2 slots beside the rows, the gate contacts land on Metal2 slots between the rows, and Metal3 risers join the three slot groups of a net and the two row pairs.

- Row 0 (bottom) holds the p1 and p1d paths. From the left: the p1_late inverter and the NOR2 for p1d, the p1d pair stage, the p1db and p1d drivers, the NOR2 gates for p1, the p1 pair stage, the p1 and p1b drivers and the p1_drop inverter.
- Row 1 holds the p2 path. From the left: the phi2 inverter, the NOR3, the p2 pair stage, the p2 and p2b drivers, the g4 inverter, then the NAND2, pair stage and drivers of p2f and p2fb, and those of p2s and p2sb.
- R1 (rppd, 0.5 by 36.5 um, no bend) runs along the bottom edge under row 0. Its left end (p1_ramp) reaches C1 and the p1_late inverter, and its right end (p1_drop) the p1_drop inverter.
- C1 (cap_cmim, 8.1 by 8.1 um) sits at the left end of row 0. Its Metal5 bottom plate is tied to the row 0 rail through three via stacks below the MIM, and its top plate reaches p1_ramp through a TopVia1 island on the p1_ramp riser.

Each phase driver stands beside the driver of its complement, and both are fed by the two branches of one pair stage, so that the two edges of a phase see the same wiring (p1 and p1b, p1d and p1db, p2 and p2b, p2f and p2fb, p2s and p2sb). R1 and C1 have the schematic's values. The p2f and p2s groups are drawn in the same order, so the two gain phases see the same wiring too. p1d and p2 carry more wire than their complements (12.5 and 11.7 fF against 3.5 and 5.1 fF), since each also runs to the other row pair as a gate input.

The cell is 49.4 by 32.7 um (1615 um2). R1 was 47.6 um long when the width was set.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC errors, kit deck (signoff drc)
     - 0
   * - LVS (signoff lvs)
     - match
   * - Extracted wiring capacitance (fF, signoff pex)
     - 195
   * - LU.b and wide-metal violations (scripts/layout_rules.py)
     - 0

The configuration signoff/sagwake_phase.toml judges one row on the extracted cell at tt, ss_cold and ff_hot. It is the smallest of window_ns, window_p2f_ns and window_p2s_ns (window_min_ns), against at least 16 ns. That bound is the clock's 20 ns of non-overlap less the longest p1d delay of 4 ns that the design allows. The row holds at every corner.

The extracted figures below are from ``signoff run signoff/sagwake_phase.toml -j 3`` (SIGNOFF PASS), and the schematic figures from ``signoff sim signoff/sagwake_phase.toml phase --corner tt,ss_cold,ff_hot --schematic -j 3``, both with the 36.5 um resistor and the 2 um and 3 um inverter on it. The bench and its loads are those of the results above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt extracted / schematic
     - ss_cold extracted / schematic
     - ff_hot extracted / schematic
   * - Smallest window, the row (ns)
     - 17.67 / 17.88
     - 16.56 / 16.92
     - 18.18 / 18.33
   * - p1d low to p2f rising, normal cycle (ns)
     - 17.93 / 18.07
     - 16.99 / 17.24
     - 18.37 / 18.48
   * - p1d fall after p1 fall (ns)
     - 2.25 / 2.04
     - 3.30 / 2.93
     - 1.72 / 1.58
   * - p1d rise after p1 rise (ns)
     - 0.45 / 0.38
     - 0.74 / 0.60
     - 0.34 / 0.28
   * - phi1 to p1, rise / fall (ns)
     - 0.84 / 0.75, schematic 0.74 / 0.64
     - 1.32 / 1.25, schematic 1.13 / 1.06
     - 0.58 / 0.51, schematic 0.53 / 0.45
   * - phi2 to p2, rise / fall (ns)
     - 0.86 / 0.85, schematic 0.74 / 0.74
     - 1.39 / 1.39, schematic 1.17 / 1.18
     - 0.57 / 0.62, schematic 0.51 / 0.55
   * - phi2 to p2f, rise / fall (ns)
     - 1.11 / 0.97, schematic 0.93 / 0.83
     - 1.81 / 1.59, schematic 1.48 / 1.32
     - 0.77 / 0.70, schematic 0.66 / 0.61
   * - Largest skew to complement, p1 p1d p2 (ns)
     - 0.027 / 0.021
     - 0.048 / 0.040
     - 0.017 / 0.015
   * - Skew to complement, larger of p2f and p2s (ns)
     - 0.015 / 0.015
     - 0.027 / 0.025
     - 0.008 / 0.007
   * - Slowest 10-90 % edge (ns)
     - 0.25 / 0.23
     - 0.35 / 0.33
     - 0.20 / 0.18
   * - p2 low to p1 rising, pre rising in phi2 (ns)
     - 0.45 / 0.38
     - 0.76 / 0.61
     - 0.28 / 0.24
   * - p2f or p2s low to p1 rising, pre rising in phi2, smaller (ns)
     - 0.33 / 0.29
     - 0.56 / 0.47
     - 0.20 / 0.18
   * - p1d low to p2 rising, pre falling in phi2 (ns)
     - 0.49 / 0.38
     - 0.85 / 0.64
     - 0.29 / 0.23
   * - p1d low to p2f or p2s rising, pre falling in phi2, smaller (ns)
     - 0.74 / 0.58
     - 1.26 / 0.96
     - 0.48 / 0.39
   * - Largest excursion of the unselected gain phase or its complement (uV)
     - 319 / 63
     - 367 / 53
     - 327 / 77
   * - Average vddd current over one cycle (uA)
     - 5.1 / 4.8
     - 4.5 / 4.2
     - 6.4 / 6.0

In the rows with two pairs of figures the first pair is extracted and the second schematic. These runs took steps of 20 ps at most. The bench now takes 100 ps, which moved every delay, skew and window by 7 ps at most on the extracted cell (``signoff sim signoff/sagwake_phase.toml phase --corner tt,ss_cold,ff_hot -j 3``) and the unselected excursion by up to 12 uV, at a fifth of the run time. p2s follows p2f within 0.02 ns at every corner, in its windows and delays. The excursion of the unselected gain phase grows with the coupling between neighbouring wires, and stays far below the 10 % bound.

Design failures
---------------

- With a 75 um rppd the p1d delay was 3.9 ns at tt, too close to the upper limit. A 55 um resistor gave 2.3 to 4.2 ns over the corners, still above 4 ns at ss_cold. The length was then set to 48.5 um, which placed the corners at 2.1 and 3.85 ns with 150 fF on p1d. The 75 um and 55 um figures are from earlier sizings and were not rerun with the present bench.
- With 225 fF on p1d and p1db and the 48.5 um resistor, the p1d delay was 2.11 to 3.89 ns (run /tmp/runs/phase/r1, an earlier state of the bench that measured the edges of p1, p1d, p2, p2f and p2s only). Drivers of 6 um and 12 um for p1d and p1db made it 2.13 to 3.94 ns (run /tmp/runs/phase/r2), since the larger gates load the pair stage more than they gain at the output, so the 4 um and 8 um drivers were kept and the resistor was shortened to 47.6 um.
- The first GDS failed the kit's off-grid check on Metal2 (3.1), because track ends were taken from finger positions without rounding. The script now rounds every coordinate to the 5 nm grid.
- On the first extracted cell (47.6 um resistor) the p1d delay was 2.25 to 4.31 ns, past the 4 ns that the design allowed at ss_cold, and the smallest window was 15.6 ns against 16 ns, so the row failed there. The wiring slows the delay path (p1_ramp carries 4.6 fF, and the NOR2 and pair-stage nodes of p1d 6 to 9 fF each), while p1 lost the 10 fF estimate that it carried in the schematic. The delay spread (1.92 to 1) had nearly filled the window of 2 to 4 ns. A 43 um resistor gave 2.08 to 4.03 ns (15.89 ns window) and 41.5 um 2.02 to 3.94 ns (15.98 ns window), both still short of 16 ns at ss_cold. With the inverter on R1 widened from 0.5 and 1 um to 2 and 3 um, so that its own resistance adds less spread, 43 um gave 1.96 to 3.70 ns (16.16 ns). The lower bound of 2 ns had no reason of its own: p1d only has to stay up until p1's switches are off, which takes at most 0.35 ns. It was set to 1.5 ns, and the resistor was shortened to 36.5 um to centre the delay in 1.5 to 4 ns (1.72 to 3.30 ns, 16.56 ns window). Each variant was a ``signoff run signoff/sagwake_phase.toml -j 3`` on a copy of the project.
