Layout
======

Every leaf cell is drawn by its own KLayout script in layout/, run as
``klayout -b -r layout/CELL.py`` by ``make layout``. Each places the kit's PCells one at a time
(SG13_dev nmos, pmos, cmim, rppd, ptap1, ntap1) and draws every wire at explicit coordinates.
The GDS goes to build/gds only. Every port is labelled on metal in the top cell. The OTA and the
CMFB are mirror images about their vertical centre line, with the n and p sides exchanged. Only
the wiring between the cells (the network's nodes and the outputs) is still estimated, in the
top-level netlist.

sagwake_ota
-----------

.. image:: sagwake_ota_layout.png

Every device is split into one-finger units, which LVS merges again. The finger orders below
are for the left half, from the row's end to the centre line. The right half is its mirror image,
with the two devices of every pair exchanged (M1 and M2, M9 and M11, MB4n and MB4p). The rows,
from the top:

- the tail source, 12 units on vbp, with the boost tails MB1n and MB1p at the ends and the
  replica source MB8 on the centre line (D MB1n MT x6), then the tail cascode row, 12 units on
  vbpc with MB9 (D MTC x6)
- the input pair, 12 units each, in its own well on the tail node, as two rows for a
  two-dimensional common centroid (D M1 M1 M2 M2 M1 M1 above D M2 M2 M1 M1 M2 M2)
- beside the pair, each boost amplifier's pair in its own well
- the sinks on vcmfb, 30 units of 7/1.4 um in two interdigitated rows of 14 and 16, with MB7,
  of the same size, on the centre line (D M9 M9 M11 M11 M9 M9 M11 above
  D M11 M11 M9 M9 M11 M11 M9 M9)
- the NMOS cascodes M7 and M8, 36 units in groups of three to six (MB5n MB4n D, then M7 x3,
  M8 x6, M7 x5, M8 x4), with MB6 on the centre line and the boost mirrors at the ends. Both
  centroids lie 0.05 um from the centre line.
- the PMOS loads M3 and M4, 18 units interdigitated in the middle of the last row
  (M3 M3 M4 M4 M3 M4 M4 M4 M4), flanked by the cascodes M5 and M6, 18 units
  (D0.5 M5 x4 M6 x5 D0.5 D)

Each row has dummies at its ends and a tie along it. The last two rows set the width of the
cell, which is 56.5 by 90.4 um (5106 um2).

sagwake_cmfb
------------

.. image:: sagwake_cmfb_layout.png

The two Cc capacitors (9 by 9 um, 123 fF) run along the bottom, with their Metal5 bottom plates
joined across the centre line as vcmfb. The switch band sits on the centre line above them, NMOS
below PMOS so that each transmission gate closes on Metal1, and the two Cs capacitors (6.5 by
6.5 um, 64 fF) sit on either side of it. The precharge switch MP is turned by 90 degrees onto the
centre line. The Cs bottom plate faces the Cc bottom plate over a run of only 2.9 um, so the
wide-metal space of the first layout (below) does not apply. The Cs top plates sit 1.69 um
above the Cc top plates, just over the TopMetal1 space of 1.64 um (TM1.b). The cell is 30.2 by
18.2 um (550 um2).

sagwake_caps
------------

.. image:: sagwake_caps_layout.png

The 16 active cmim units (8.1 by 8.1 um, about 100 fF) sit in a ring of 20 dummies at a pitch
of 11.2 um, in the map of the capacitor array note. The p side holds the top-left and
bottom-right quadrants of the 4 by 4 block and the n side the other two, so every capacitor of
both settings is point-symmetric about the centre and the n side is the mirror image of the p
side. The top plates of a quadrant are joined on TopMetal1 by a cross over their inner corners.
The two quadrants of a side meet at the centre, where gn passes on TopMetal1 under gp on
TopMetal2. Every other unit carries a stub of the same shape at its outer corner, so that each
unit of a side sees the same strap. A grounded Metal5 grid fills the gaps between bottom plates,
0.3 um from every plate, and screens the top plates from the neighbours' bottom plates and the
buses. Each unit drops through the same Via4 and Via3 stack onto a Metal3 bus of its net under
its column, at an offset mirrored between the sides. The buses end on Metal4 leads under the
bottom row of dummies, p on the left and n on the right. The dummies are tied to a Metal5 band
over a ptap1 ring. The cell is 73.0 by 69.3 um (5059 um2).

sagwake_switch
--------------

.. image:: sagwake_switch_layout.png

The NMOS finger (8 um) stands on the left with its gate pad below it, and the four PMOS fingers
(6 um) stand to its right in one well with the ntap1 beside them. The PMOS gates are joined by a
poly bar above the active. a takes the NMOS's left strip and the PMOS's strips 0, 2 and 4
through one Metal2 bar near the bottom of the fingers, and b the other strips through a bar near
the top. The cell is 64.6 um2. Every instance of the network uses it.

sagwake_bias
------------

.. image:: sagwake_bias_layout.png

The bias is drawn in rows from the top down, with one Metal3 riser for each net in a channel on
the left. The beta multiplier's M1 and M2 form a common centroid (D M1, M2 M2, M1, M2 M2, M1 D),
each M2 pair in its own well on nr and the M1 units in wells on vdda. Below them are the vbp
sources (D M11 x4 M8 M11 x4 D) and the vbpc cascodes (D M12 x4 M9 M6 M12 x4 D), then the
start-up and power-down devices in two small rows with the kick capacitor C1 (6 by 6 um) to
their right, the vbnc cascodes (D M13 x4 M28 M28 M10 M28 M28 M13 x4 D, with M26 beyond the
dummy), the replica sink (eight M14 units between dummies) and the branch mirror
(D M3b M3 M4 M7 M3b D). The resistors share one row of 0.5 um rppd segments with a dummy at
each end: R3 as ten segments, R1 as four in the middle and R2 as ten. The segments are
shortened so that each resistor with its extra heads keeps its value (the bias note), and the
schematic draws the same segments. The cell is 47.9 by 100.7 um (4820 um2).

sagwake_phase
-------------

.. image:: sagwake_phase_layout.png

The phase drivers are drawn as two row pairs, each an NMOS row under a PMOS row in one well
strip, with a ptap1 rail under the NMOS row and a 1 um ntap1 rail over the PMOS row. The NMOS
and PMOS of one gate input share a column, joined in poly between the rows. Drains and sources
reach Metal2 slots beside the rows, gates land on Metal2 slots between them, and Metal3 risers
join a net's slots and the two row pairs. Row 0 holds the p1 and p1d paths and row 1 the p2,
p2f and p2s paths. Each phase driver stands beside its complement's, fed by the two branches of
one pair stage (p1 and p1b, p1d and p1db, p2 and p2b, p2f and p2fb, p2s and p2sb). R1 (rppd,
0.5 um wide, no bend) runs along the bottom edge, and C1 (cap_cmim, 8.1 by 8.1 um) sits at the
left end of row 0. The cell is 49.4 by 32.7 um (1615 um2).

Checks
------

Each drawn cell has a configuration of kind analog (signoff/CELL.toml) in which signoff runs the
kit's DRC deck, LVS against the schematic and a capacitance-only extraction, and judges one row
on the extracted cell at tt, ss_cold and ff_hot, with the other cells from their schematics. The
models configuration simulates all six extracted netlists in every testbench.

LU.b and the wide-metal spaces are measured again by scripts/layout_rules.py, run by
``make rules`` in CI on every drawn cell. Its tests draw small layouts just inside and just
outside each bound.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Extracted wiring (fF)
     - Row on the extracted cell
     - Worst of the three corners
   * - sagwake_ota
     - 5106
     - 475
     - DC gain at least 60 dB (ota_ac)
     - 61.1 dB
   * - sagwake_cmfb
     - 550
     - 32
     - common-mode phase margin at least 45 deg (loop)
     - 79.7 deg
   * - sagwake_caps
     - 5059
     - 242
     - (Cs + Cf)/Cf within 0.1 % of 2 and 4 (caps)
     - 0.0053 %
   * - sagwake_switch
     - 65
     - 7
     - on-resistance at vcm at most 5 kohm (switch_ron)
     - 3933 ohm
   * - sagwake_bias
     - 4820
     - 340
     - bias within 1 % at most 400 ns after enable (bias_start), ramp error at most 1 %
     - 329.6 ns, 0 %
   * - sagwake_phase
     - 1615
     - 195
     - non-overlap of p1d and p2, p2f, p2s at least 16 ns (phase)
     - 16.56 ns

Every cell has no DRC error in the kit's deck and matches in LVS, and ``make rules`` finds no
LU.b or wide-metal violation on any of them. The figures are from
``signoff run signoff/CELL.toml`` for each cell and ``make rules``.

The planted layout faults are a via stack left out of the CMFB script and a Cs unit of the array
typed as a Cf unit in its map. Each fails LVS in its cell's configuration.

Not checked: antenna ratios (signoff does not run the antenna rules), and metal density, which
belongs to the level above.

Design failures
---------------

- The first CMFB layout placed the Cs pair 0.4 um above the Cc bottom plates on Metal5, over a
  parallel run of 12.7 um with both plates wider than 10 um, where 0.6 um is needed. The kit's
  deck as run by signoff passed it, and ``make rules`` reported it. The Cs pair was moved up by
  0.3 um.
- The OTA schematic gained boost compensation capacitors while the layout was being drawn,
  and lost them again when they were found to slow the large-signal settling (the OTA note).
  The second revision of the layout also doubled the NMOS cascode row to 20 units, which
  fitted within the width of the sink rows.
- The bias's resistors were first drawn as segments adding up to the schematic's single bodies,
  and the extra heads of the segments cost 3 % of the bias current. The segments were shortened
  to make up for the heads, and the schematic now draws the same segments (the bias note).
- The wiring of the first phase layout slowed the p1d delay to 4.31 ns at ss_cold and took the
  non-overlap to 15.6 ns against 16 ns. The inverter on the delay resistor was widened and the
  resistor shortened from 47.6 to 36.5 um (the phase note).
- With the switch drawn, its source and drain strips couple a to b by 3.8 fF. The input step of
  the stage testbench, taken 115 ns into the amplify phase, now reaches the outputs through the
  open sampling switches, and the output's return into its 0.1 % band sets the settling figure
  at gain 2 (the datasheet).
