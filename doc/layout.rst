Core layout
===========

The core, sagwake_ota and sagwake_cmfb, is drawn by two KLayout scripts in layout/, run as
``klayout -b -r layout/CELL.py`` by ``make layout``. Each places the kit's PCells one at a time
(SG13_dev nmos, pmos, cmim, ptap1, ntap1) and draws every wire at explicit coordinates. The GDS
goes to build/gds only. Both cells are mirror images about their vertical centre line, with the
n and p sides exchanged, and every port is labelled on metal in the top cell.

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

Checks
------

Each drawn cell has a configuration of kind analog (signoff/sagwake_ota.toml,
signoff/sagwake_cmfb.toml) in which signoff runs the kit's DRC deck, LVS against the schematic
and a capacitance-only extraction, and judges one row on the extracted cell: the OTA's DC gain
(ota_ac) and the common-mode loop's phase margin (loop), with the other cells from their
schematics. The models configuration simulates both extracted netlists in every testbench.

LU.b and the wide-metal spaces are measured again by scripts/layout_rules.py, run by
``make rules`` in CI on both cells. Its tests draw small layouts just inside and just outside
each bound.

.. list-table::
   :header-rows: 1

   * - Figure
     - sagwake_ota
     - sagwake_cmfb
   * - DRC errors, kit deck (signoff drc)
     - 0
     - 0
   * - LVS (signoff lvs)
     - match
     - match
   * - Extracted wiring capacitance (fF, signoff pex)
     - 475
     - 32
   * - LU.b and wide-metal violations (make rules)
     - 0
     - 0

The figures are from ``signoff run signoff/sagwake_ota.toml``,
``signoff run signoff/sagwake_cmfb.toml`` and ``make rules`` on the resized cells.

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
