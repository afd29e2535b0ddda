sagwake_caps
============

Design
------

Each side of the array holds eight unit cap_cmim of 8.1 um by 8.1 um, split into Cs (four units), Cf (two units) and Cx (two units). The top plates (cap_cmim PLUS) go to the OTA inputs gp and gn, and the bottom plates go to the switched nodes. Every unit samples the input in phase 1. In phase 2, Cx goes around the OTA with Cf at gain 2 and to vcm with Cs at gain 4, so the gain is 8/4 or 8/2 units. Since every capacitor is built from identical units, both gains rest on a unit count and not on an absolute value, and the sampled charge, the kT/C noise and the load on the input driver are the same at both settings.

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
   * - gp
     - top plate of Cs+, Cf+ and Cx+ (OTA input)
   * - gn
     - top plate of Cs-, Cf- and Cx- (OTA input)
   * - sp, fp, xp
     - bottom plates of Cs+, Cf+ and Cx+
   * - sn, fn, xn
     - bottom plates of Cs-, Cf- and Cx-
   * - vss
     - both plates of every dummy

Layout plan
-----------

The 16 active units are placed as a 4 by 4 block inside a ring of 20 dummies. Every capacitor of both settings (Cs, Cf, Cx, and so Cf + Cx and Cs + Cx) is point-symmetric about the centre of the block, so its centroid falls on the centre and linear gradients cancel. Every group also has the same mean squared distance from the centre (2.5 pitch squared), so a radial gradient moves every capacitor alike and leaves both ratios. The n side is the mirror image of the p side about the vertical axis, so the gp and gn wiring can be mirrored. The map is also given as a note in the schematic.

::

   X X X X X X
   X A B D C X
   X E A C F X
   X F C A E X
   X C D B A X
   X X X X X X

   A = Cs+, B = Cf+, E = Cx+, C = Cs-, D = Cf-, F = Cx-, X = dummy

An earlier map put every p-side unit on the outer ring of the block and the n side in the centre. No mirror then maps one side onto the other, and a radial gradient shifts the two half gains at gain 4 by different amounts (design review case G5).

Results
-------

The figures are from the schematic, made by bench ``caps`` (benches/blocks/caps.sp) with ``signoff sim signoff/sagwake.toml caps --corner tt,ss_cold,ff_hot``. A 1 V AC source at 1 MHz drives one bottom plate, and the capacitance was taken from its current, with every other port at AC ground. The testbench now takes it from the current into the top plate (Ratio row below), which on the schematic gives the same figures. One copy of the array is used for each capacitor. The bottom plates sit at vdda/2 and the top plates at vss, as in phase 2. The unit is a single cap_cmim of the same size. The ideal gains are (Cs + Cf + Cx)/(Cf + Cx) and (Cs + Cf + Cx)/Cf.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold (wcs)
     - ff_hot (bcs)
   * - Unit capacitance (fF)
     - 99.7
     - 109.5
     - 89.9
   * - Cs+ and Cs- (fF)
     - 398.8
     - 438.1
     - 359.6
   * - Cf+, Cx+, Cf- and Cx- (fF)
     - 199.4
     - 219.1
     - 179.8
   * - Ideal gain 2 and gain 4, both sides
     - 2.000, 4.000
     - 2.000, 4.000
     - 2.000, 4.000

The ratios are exact in the schematic because the kit model has no mismatch in these runs and no plate parasitics. The model has no voltage coefficient either, so the bias does not move these figures. The drawn array's wiring is taken up in the Layout section below. Mismatch is not simulated.

Layout
------

.. image:: sagwake_caps_layout.png

The array is drawn by layout/sagwake_caps.py (``klayout -b -r layout/sagwake_caps.py``), which places the kit's cmim and ptap1 PCells and draws every wire at explicit coordinates. The 36 units sit at a pitch of 11.2 um in the map above, so the p side holds the top-left and bottom-right quadrants of the 4 by 4 block and the n side the other two. The cell is 73.0 by 69.3 um (5059 um2).

Top plates. The four units of each quadrant are joined on TopMetal1 by a 45 degree cross over their inner corners. The two quadrants of a side touch only at the centre of the array, where gn passes on TopMetal1 and gp crosses over it on TopMetal2 through a TopVia2 in each of the two central A units. This crossing is the only place where the p side is not the mirror image of the n side. Every other unit carries the same piece at its outer corner as a stub that ends at the corner of its bottom plate (TopMetal1 on the n side, TopVia2 and TopMetal2 on the p side), so every unit of a side has one cross arm and one corner strap. The top plates never leave the array.

Bottom plates. Every gap between Metal5 bottom plates is filled by a grounded Metal5 grid, 0.3 um from each plate on all four sides, which screens the top plates and their straps from the neighbouring bottom plates and from the wiring below. Each unit drops through a 2 by 2 Via4 and Via3 stack onto a vertical Metal3 bus of its own net, which runs under its column of plates. The bus sits at a fixed offset from the column centre for each net, mirrored between the sides (sp and sn at 3.0 um, fp and fn at 1.8 um, xp and xn at 0.6 um). The buses end on six Metal4 leads under the bottom row of dummies, which leave the cell on the left (p side) and on the right (n side). Each p lead runs one track above its n partner, so the leads are the only part of the bottom-plate wiring that is not mirrored.

Dummies and substrate. The dummies' bottom plates join a 2 um Metal5 band around the array, and each dummy's top plate runs out on TopMetal1 to a TopVia1 on that band. A ptap1 ring lies under the band and is tied up to it between the dummies.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - gp, gn
     - TopMetal1
     - centres of the top-left and top-right quadrant crosses
   * - sp, fp, xp
     - Metal4
     - left edge, bottom
   * - sn, fn, xn
     - Metal4
     - right edge, bottom
   * - vss
     - Metal1 and Metal5
     - tie ring and band

Checks
~~~~~~

``signoff run signoff/sagwake_caps.toml`` runs the kit's DRC deck, LVS against build/xschem/sagwake_caps.spice, a capacitance-only extraction and the ratio row on the extracted cell, and ``build/venv/bin/python scripts/layout_rules.py build/gds/sagwake_caps.gds`` measures LU.b and the wide-metal spaces.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit deck
     - 0 errors
   * - LVS
     - match, 36 devices and 9 ports (the 20 dummies are shorted on vss)
   * - Extracted wiring capacitance
     - 242.5 fF
   * - LU.b and wide-metal spaces (scripts/layout_rules.py)
     - 0 violations

Every check above and the row passed in that run. The planted fault (tests/faults/caps_unit_on_cf.patch, one A unit typed B so that a Cs+ unit lands on fp) was caught by LVS and failed the row at 33.3 % in a scratch copy of the project, and the configuration's fault check catches it by LVS in CI.

The extraction gives each top plate the following wiring capacitance to the bottom plates (fF, from the extracted netlist). Each unit of a side carries the same wiring, so the ratios hold. The coupling of a top plate to the other side's bottom plates is about 0.03 fF for each pair of side-adjacent p and n units, through the grid.

.. list-table::
   :header-rows: 1

   * - Top plate
     - sp
     - fp
     - xp
     - sn
     - fn
     - xn
   * - gp
     - 2.60
     - 1.29
     - 1.30
     - 0.12
     - 0.05
     - 0.05
   * - gn
     - 0.12
     - 0.05
     - 0.05
     - 2.73
     - 1.38
     - 1.38

Ratio row
~~~~~~~~~

Bench ``caps`` (benches/blocks/caps.sp) drives one bottom plate with 1 V AC at 1 MHz in each of six copies of the array, holds both top plates at 0 V through sources and takes each capacitance from the current into its own top plate, with every other bottom plate at AC ground. It prints (Cs + Cf)/Cf of both settings on both sides and the worst error against 2 and 4, which must stay within 0.1 %. A capacitance that comes out zero or negative prints no ratio, so the row fails. The model bench takes its Cs, Cf and Cx from the same figures. The figures below were made with the bench under its earlier name, caps_ratio, by ``signoff sim signoff/sagwake_caps.toml caps_ratio --corner tt,ss_cold,ff_hot`` on the extracted cell, and with ``--schematic`` added for the known check. The bench since took the earlier caps testbench's place and gave the same figures at tt (``signoff sim signoff/sagwake_caps.toml caps --corner tt``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Cs+ and Cs-, extracted (fF)
     - 401.44, 401.57
     - 440.74, 440.87
     - 362.16, 362.28
   * - Cf+ and Cf-, extracted (fF)
     - 200.72, 200.81
     - 220.36, 220.45
     - 181.07, 181.16
   * - Gain 2 ratio p, n, extracted
     - 2.00003, 1.99990
     - 2.00003, 1.99991
     - 2.00003, 1.99989
   * - Gain 4 ratio p, n, extracted
     - 4.00008, 3.99982
     - 4.00007, 3.99984
     - 4.00009, 3.99980
   * - Worst ratio error, extracted (%)
     - 0.0048
     - 0.0044
     - 0.0053
   * - Worst ratio error, schematic (%)
     - 0
     - 0
     - 0

Cx equals Cf on each side to the printed digits. The n side's Cf and Cx units carry about 0.01 fF more wiring each than its Cs units, which sets the worst error at gain 4 on the n side. We have not traced where that difference arises.

Design failures
~~~~~~~~~~~~~~~

- The drawn array passed DRC, LVS and the ratio row at its first full run.
- The earlier caps testbench drove each bottom plate and read its whole current, which took the bottom plate's wiring to vss (the grounded Metal5 grid and the buses, 54 fF on Cs+) into each capacitance. With the array extracted the model's ideal gain fell to 1.968, and model_agreement failed at 6.5 to 7.4 mV against 3 mV in ``signoff run signoff/sagwake.toml``. The testbench now reads each capacitance into its own top plate, and the model agreed within 0.40 mV at gain 2 and 0.67 mV at gain 4 (``signoff sim signoff/sagwake.toml model --corner tt,ss_cold,ff_hot -j 3``).
