sagwake_phase
=============

Design
------

The phase drivers are static CMOS on vddd, built from the kit's sg13_lv devices. They derive the switch phases from the bench clock and the sequencer's pre and g4 signals.

- p1 = phi1 OR pre, made as NOR(phi1, pre) followed by NOR with p2, so p1 cannot rise until p2 is low.
- p1d rises with p1 and falls 2 to 4 ns after it. A delayed copy of p1 is made by an inverter, an rppd resistor (0.5 um by 47.6 um, body on vss) into a 100 fF cap_cmim, and a second inverter. p1d is p1 OR the delayed copy.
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

Every device has L = 0.13 um. Each output carries a 10 fF wire load estimate. g4 is inverted by a 0.5 um and 1 um pair.

The loads follow the switch network, where a transmission gate has an 8 um NMOS and a 24 um PMOS. We allow 37.5 fF on each phase line for every gate it drives, as the earlier 150 fF for p1d's four gates did. p1d and p1db now drive six gates, since Cx is sampled too, so 225 fF. p2f, p2fb, p2s and p2sb drive two gates each (Cx to the opposite output, or to vcm, one per side), so 75 fF. The allowance was checked against one transmission gate simulated on its own, with both terminals at 0.3, 0.54 and 0.8 V, at tt, ss_cold, ff_hot and at -20 C with 1.32 V in the slow and fast corners. Its gate charge over a full swing was at most that of 13 fF on the NMOS gate and 26 fF on the PMOS gate. That run was a scratch deck (/tmp/runs/phase/gatecap) and is not kept as a testbench.

The NAND2 gates add 6 um of gate to the NOR3 output, where 3 um was before, which slows p2 by 0.04 to 0.11 ns across the corners against the figures recorded before g4 was added (same bench loads on p2). p1d's drivers keep their size at the heavier load, and the resistor was shortened to keep p1d's delay centred (see the design failures below).

Results
-------

The figures are from the schematic, made by run r3 of bench ``phase`` (benches/blocks/phase.sp) with ``signoff sim signoff/sagwake.toml phase --corner tt,ss_cold,ff_hot -j 2 --out /tmp/runs/phase/r3``. vddd is fed from the corner's supply, which it equals at every corner. The bench drives phi1, phi2, pre and g4 from sources with 1 ns edges through 100 ohm, with 2 MHz clock phases of 230 ns and 20 ns of non-overlap (phi1 rising 20 ns into each period). It loads p1 and p1b with 150 fF each, p1d and p1db with 225 fF each, p2 and p2b with 200 fF each and p2f, p2fb, p2s and p2sb with 75 fF each.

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

The p1d delay spreads by 1.85 to 1 across the three corners against a window of 2 to 1, so the resistor length centres it with about 4 % margin at each end. Other process and temperature combinations may leave the window.

No row of the specification's limits reads this bench. Its p1d delay is passed to the stepped model by the model bench. The 1.08 V, 85 C and 1.32 V, -20 C crossings were not run.

Design failures
---------------

- With a 75 um rppd the p1d delay was 3.9 ns at tt, too close to the upper limit. A 55 um resistor gave 2.3 to 4.2 ns over the corners, still above 4 ns at ss_cold. The length was then set to 48.5 um, which placed the corners at 2.1 and 3.85 ns with 150 fF on p1d. The 75 um and 55 um figures are from earlier sizings and were not rerun with the present bench.
- With 225 fF on p1d and p1db and the 48.5 um resistor, the p1d delay was 2.11 to 3.89 ns (run /tmp/runs/phase/r1, an earlier state of the bench that measured the edges of p1, p1d, p2, p2f and p2s only). Drivers of 6 um and 12 um for p1d and p1db made it 2.13 to 3.94 ns (run /tmp/runs/phase/r2), since the larger gates load the pair stage more than they gain at the output, so the 4 um and 8 um drivers were kept and the resistor was shortened to 47.6 um.
