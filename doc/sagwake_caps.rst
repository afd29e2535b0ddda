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

The figures are from the schematic, made by bench ``caps`` (benches/blocks/caps.sp) with ``signoff sim signoff/sagwake.toml caps --corner tt,ss_cold,ff_hot``. A 1 V AC source at 1 MHz drives one bottom plate, and the capacitance is taken from its current, with every other port at AC ground. One copy of the array is used for each capacitor. The bottom plates sit at vdda/2 and the top plates at vss, as in phase 2. The unit is a single cap_cmim of the same size. The ideal gains are (Cs + Cf + Cx)/(Cf + Cx) and (Cs + Cf + Cx)/Cf.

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

The ratios are exact in the schematic because the kit model has no mismatch in these runs and no plate parasitics. The model has no voltage coefficient either, so the bias does not move these figures. Mismatch and wiring asymmetry will only show after extraction of the drawn array.
