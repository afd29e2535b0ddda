sagwake_switch
==============

Design
------

The switch is one transmission gate at minimum length. The NMOS gate is ``on`` and the PMOS gate is ``onb``, with the PMOS bulk on vdda and the NMOS bulk on vss. The top level uses the same cell for input sampling (p1d), the Cs bottom plate to vcm (p2), the Cf bottom plate to the output (p2) and the output reset to vcm (p1). Where a use needs a lower resistance, the top level repeats the instance.

The hard case is mid-rail at ss_cold, where both devices sit near threshold. The kit's threshold depends on finger width in opposite directions for the two types. Narrow NMOS fingers and wide PMOS fingers both conduct less near threshold, so the NMOS is drawn as one 8 um finger and the PMOS as four 6 um fingers.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - a, b
     - inout
     - Switched terminals
   * - on
     - input
     - NMOS gate, high closes the switch
   * - onb
     - input
     - PMOS gate, complement of on
   * - vdda
     - supply
     - PMOS bulk
   * - vss
     - ground
     - NMOS bulk

.. list-table::
   :header-rows: 1

   * - Device
     - W / L
     - Fingers
     - Reason
   * - M1 (sg13_lv_nmos)
     - 8 um / 0.13 um
     - 1
     - low side of the signal range, one wide finger for the lowest threshold
   * - M2 (sg13_lv_pmos)
     - 24 um / 0.13 um
     - 4
     - high side and mid-rail at ss_cold, 6 um fingers

Results
-------

The figures are from the schematic, made by bench ``switch_ron`` (benches/blocks/switch_ron.sp) with ``signoff sim signoff/sagwake.toml switch_ron --corner tt,ss_cold,ff_hot``. On-resistance is swept in 1 mV steps with 10 mV across the closed switch, centred on the level named, and the gates at the rails. Gate capacitance is taken at 1 MHz with both terminals at vdda/2 and the switch closed. The pedestal is the step on a 0.4 pF hold capacitor at vdda/2 when the switch opens with 1 ns gate edges. It is read 1 ns before and 19 ns after the edges, and is positive when the held node rises.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Ron at 0.25 V (ohm)
     - 120
     - 199
     - 101
   * - Ron at vdda/2 (ohm)
     - 394
     - 3933
     - 154
   * - Ron at 0.9 V (ohm)
     - 147
     - 171
     - 119
   * - Peak Ron over 0.25 to 0.9 V (ohm)
     - 394 at 0.60 V
     - 4123 at 0.55 V
     - 155 at 0.62 V
   * - Gate capacitance of on (fF)
     - 14.1
     - 11.9
     - 15.2
   * - Gate capacitance of onb (fF)
     - 32.6
     - 24.5
     - 35.4
   * - Pedestal on 0.4 pF (mV)
     - 14.6
     - 12.4
     - 16.2

The plan allows 20 kohm at vcm, where such switches cost about 9 degrees of phase margin. The budget held by the cell's row is 5 kohm at every corner, with which the 0.4 pF that one switch sees settles to 0.01 % in 18 ns, a tenth of a phase. The peak of 4.1 kohm at ss_cold gives a time constant of 1.6 ns with 0.4 pF, well inside the 150 ns settling window. The pedestal is common to both sides. With bottom-plate sampling the top-plate switch opens first, so the charge from the sampling switch is to first order independent of the signal.

Layout
------

.. image:: sagwake_switch_layout.png

layout/sagwake_switch.py draws the cell. The NMOS finger stands on the left with its gate pad (on) below it, and the four PMOS fingers stand to its right in one well with the ntap1 beside them. The PMOS gates are joined by a poly bar above the active, with the onb pad raised clear of the drain strips. a takes the NMOS's left strip and the PMOS's strips 0, 2 and 4 through one Metal2 bar near the bottom of the fingers, and b the other strips through a bar near the top, so the two nets do not run side by side on Metal2. The ptap1 on the left ties vss. The cell is 64.6 um2.

Its own configuration (``signoff run signoff/sagwake_switch.toml``) runs the kit's DRC deck (no error), LVS (match) and the extraction, and judges the on-resistance at vcm on the extracted switch against the 5 kohm budget. Every instance of the stage uses this cell, so the stage's testbenches take the extracted switch from then on.

.. list-table::
   :header-rows: 1

   * - Figure (switch_ron)
     - tt
     - ss_cold
     - ff_hot
   * - Ron at vdda/2, extracted (ohm)
     - 394
     - 3933
     - 154
   * - Peak Ron over 0.25 to 0.9 V, extracted (ohm)
     - 394 at 0.60 V
     - 4123 at 0.55 V
     - 155 at 0.62 V
   * - Gate capacitance of on, extracted (fF)
     - 11.0
     - 9.6
     - 11.7
   * - Gate capacitance of onb, extracted (fF)
     - 24.1
     - 20.3
     - 25.5
   * - Pedestal on 0.4 pF, extracted (mV)
     - 13.3
     - 11.7
     - 14.3

The on-resistance is that of the schematic to the ohm. The gate capacitances and the pedestal are about a fifth lower than the schematic's, because the kit's models add a pre-layout allowance of gate overlap and fringe (pre_layout=1) to a schematic device, which the extracted devices go without (pre_layout=0) since they carry their own drawn wiring (3.8 fF from a to b along the source and drain strips, under 0.7 fF on every other pair of nets).

Design failures
---------------

The figures here are from earlier sizings and were not rerun with the present bench.

- With a 2 um NMOS and a 4 um PMOS (one finger each), the peak on-resistance at ss_cold was 32 kohm near mid-rail. Both devices were widened.
- Widening the PMOS as a single 24 um finger raised the mid-rail peak at ss_cold from 6.2 kohm (16 um) to 29 kohm. A device sweep at ss_cold showed that a single wide PMOS finger has a much higher threshold than the same width in 6 um fingers, and that the NMOS behaves the other way. The PMOS was split into four fingers and the NMOS kept as one. The sweep was a design-time scratch run (bench ``dev``) that is not kept, so its figures cannot be rerun here.
