sagwake datasheet
=================

Design
------

sagwake is a duty-cycled, fully differential switched-capacitor amplifier with a gain of 2 or 4, for the current-sense channel of a power-management chip on IHP SG13G2. It runs from 1.08 to 1.32 V over -20 to 85 C on sg13_lv devices, drives 1 pF per side, and gives a valid output within 2 us of enable. Between conversions it is powered down.

The stage is a flip-around amplifier built from eight 100 fF cap_cmim units a side (bottom-plate sampling), split into Cs (four units), Cf (two) and Cx (two), around a folded-cascode OTA with a PMOS input pair and regulated NMOS cascodes. In phase 1 the OTA inputs are pulled to vss, the outputs are reset to vcm, and every unit samples the input. In phase 2 Cf is flipped around the OTA and Cs returns to vcm. Cx goes around the OTA with Cf at gain 2 and to vcm with Cs at gain 4, so the differential output is 8/4 or 8/2 times the sampled input. A Senderowicz switched-capacitor CMFB sets the output common mode through every NMOS sink of the OTA. A beta-multiplier bias on rppd with a start-up branch, transmission-gate switches, static phase drivers and a SystemVerilog wake-up sequencer complete the stage. Every analog leaf cell is drawn, and every figure below that says extracted comes from the six drawn cells extracted.

Changes from the published CMFB
-------------------------------

The published switched-capacitor CMFB of Senderowicz et al. (IEEE Journal of Solid-State Circuits, vol. 17, p. 1014, as summarised in Mixed Signal LSI, Summary of Chapters 12 and 13, section 6) places a capacitor from each output to the CMFB node and refreshes it with a switched capacitor charged between V_CM and V_ref, so that V_CMFB = (Vout+ + Vout-)/2 - V_CM + V_ref sets the OTA's tail current. We kept the loop and changed three things.

- Headroom. At 1.08 V a PMOS pair at an input common mode of half the supply leaves no room for its tail source. The OTA inputs are therefore reset to vss and stay near ground in phase 2, and vcmfb drives the NMOS sinks of the folding nodes rather than the tail. V_ref is vbn from a replica sink in the bias whose drain sits at the folding-node voltage, so at balance vcmfb sits within a few mV of vbn and the output common mode within a fraction of a mV of vcm.
- Capacitors. Cc (123 fF) and the refresh capacitor Cs (64 fF) are cap_cmim, not MOS or ideal capacitors. One plate of each sits at vbn or vcmfb, about 0.25 V, where a MOS capacitor is below threshold and its capacitance falls and varies with the voltage. The MIM capacitors are linear at every corner, and the two sides are placed symmetrically about the CMFB cell's centre line.
- Initialisation at wake-up. After power-down Cc holds no charge, and the published loop refreshes it by a quarter of the error per period, which takes about 16 periods to reach 1 %. While pre is high the CMFB's precharge switch holds vcmfb at vbn and phase 1 is held, so Cc and Cs are charged to vcm - vbn before the first amplify phase. The first output's common mode is within 0.58 mV of vcm at every corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda
     - supply
     - Analog supply, 1.08 to 1.32 V
   * - vddd
     - supply
     - Sequencer and phase drivers, equal to vdda
   * - vss
     - ground
     - Ground of both supplies
   * - inp, inn
     - input
     - Differential input at common mode vcm, 0.25 V differential full scale, settled 32 ns before phi2 falls
   * - outp, outn
     - output
     - Differential output, 0.5 V differential full scale, 1 pF per side
   * - vcm
     - input
     - Common-mode reference, vdda/2
   * - phi1, phi2
     - input
     - Two-phase non-overlapping clock, 2 MHz, 20 ns non-overlap
   * - en
     - input
     - Wake request, asynchronous to the clock
   * - rst_n
     - input
     - Sequencer reset, active low. Hold rst_n or en low until vdda and vddd are within 1.08 to 1.32 V.
   * - ready
     - output
     - High from the first valid amplify phase on
   * - gain4
     - input
     - Gain select on vddd, low for 2 and high for 4, asynchronous to the clock
   * - gain4_out
     - output
     - High when the output taken at this phase's phi2 falling edge is at gain 4

Wake-up timing
--------------

en powers the bias and the OTA through pwr_en and raises pre, which precharges the CMFB and holds phase 1. A two-flop synchroniser on the rising edge of phi1 releases pre at the second phi1 rising edge after en. ready is registered on the phi2 rising edge that starts the first amplify phase, and the first valid output must be taken at the falling edge of that phi2. A later output is valid at every phi2 falling edge while ready is high. en low or rst_n low clears every flop of the sequencer at once, drops pwr_en, pre and ready, and any low pulse on en therefore restarts the whole wake-up with precharge. The sequencer does not watch the supplies, so a wake-up that starts during a supply ramp can raise ready before the outputs are valid.

.. list-table::
   :header-rows: 1

   * - Time after en
     - Event
   * - 0
     - pwr_en and pre rise, the bias starts, the CMFB capacitors are precharged
   * - 282 to 319 ns
     - Bias within 1 % (bias_start at the three corners, CI)
   * - 500 to 1000 ns
     - pre falls at the second phi1 rising edge, first sampling phase
   * - 750 to 1250 ns
     - ready rises with phi2, first amplify phase
   * - 980 to 1480 ns
     - First valid output at phi2 falling

The worst case, en just after a phi1 rising edge, gives ready 1220 to 1221 ns after en across the corners (stage testbench, leaf cells extracted, CI). The other rows of the table are the sequencer's design timing at 2 MHz.

Gain setting
------------

gain4 is registered into g4 at every rising edge of phi1, at the start of the sample phase, and the phase drivers use g4 only in the amplify phase that follows, 250 ns later. A change of gain4 therefore applies to the sample that starts at the next phi1 rising edge. Every capacitor is reset in phase 1, so that sample is already valid at the new gain. ready stays high and no output is lost. gain4_out is registered from g4 at phi2 rising and gives the gain of the output taken at that phi2 falling edge, as ready tells that it is valid. A change inside the setup and hold window of the g4 flop may be taken at that phi1 edge or at the next one, and gain4_out reports which. en low or rst_n low clears both flops. A wake-up with gain4 high loads g4 at the first phi1 edge after en, before pre falls, so the first output after a wake-up is at the gain held at that edge.

.. list-table::
   :header-rows: 1

   * - gain4 changes
     - First output at the new gain
     - gain4_out
   * - after a phi1 rising edge, before the next
     - the output of the sample starting at the next phi1 rising edge
     - changes at the phi2 rising edge of that sample
   * - inside the g4 flop's window at a phi1 rising edge
     - that sample or the next one
     - changes with the output at the new gain

The full scale at gain 4 is 0.125 V differential at the input, for the same 0.5 V differential at the output. Each side keeps all eight units on the input in phase 1, so the sampled charge, the kT/C noise at the input and the load on the driver are the same at both settings. The bias does not switch with the setting, so a gain change moves neither the common mode nor the bias. The feedback factor halves at gain 4, which doubles the linear settling time and the gain error from the OTA's finite gain.

Every gain-4 figure below is a row of the project's own in ``signoff run signoff/sagwake.toml`` (CI), leaf cells extracted, except the crossover, which the same loop testbench prints. The limits are those of gain 2 with the gain's own scaled.

.. list-table::
   :header-rows: 1

   * - Figure at gain 4
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Stage gain
     - 3.96 to 4.04
     - 3.9842
     - 3.9861
     - 3.9765
   * - Settling to 0.1 %, 0.5 V differential step (ns)
     - at most 150
     - 129.8
     - 145.9
     - 124.9
   * - Overshoot past the final value, share of the step (%)
     - at most 1
     - 0
     - 0
     - 0.00001
   * - Enable to ready, worst wake-up (ns)
     - at most 2000
     - 1220
     - 1221
     - 1220
   * - First output against its final value (%)
     - at most 0.1
     - 0.00030
     - 0.00025
     - 0.00003
   * - Common mode of the first output, worst wake-up (mV)
     - at most 15
     - 0.58
     - 0.15
     - 0.43
   * - Output common mode against vcm (mV)
     - at most 15
     - 0.58
     - 0.45
     - 0.43
   * - Analog supply current, running (uA)
     - at most 300 at tt
     - 233
     -
     -
   * - Input-referred offset sigma, 30 samples (mV)
     - at most 3 at tt
     - 1.51
     -
     -
   * - Output common mode after a 50 mV, 10 ns step of vdda, worst output (mV)
     - at most 15
     - 3.55
     - 3.30
     - 4.61
   * - Differential output after a supply step, against before it (%)
     - at most 0.1
     - 0.029
     - 0.032
     - 0.038
   * - Differential loop phase margin (deg)
     - at least 60
     - 88.4
     - 89.1
     - 88.2
   * - Common-mode loop phase margin (deg)
     - at least 45
     - 85.7
     - 79.5
     - 86.2
   * - Differential loop crossover (MHz)
     -
     - 8.9
     - 7.9
     - 9.6
   * - Model against transistors, settled output (mV)
     - at most 3
     - 0.354
     - 0.275
     - 0.671

The output noise from .noise on the frozen amplify phase at tt (leaf cells extracted) is 275 uV rms at gain 2 and 426 uV rms at gain 4 (``signoff sim signoff/sagwake.toml noise noise4 --corner tt``, the run of ``make plots``), or 137 and 106 uV referred to the input. The closed-loop bandwidth halves at gain 4 while the noise gain 1/beta doubles, so the output noise grows by about the square root of 2 and the input-referred noise falls. The settling curve at both gains is in the Curves section.

Electrical characteristics
--------------------------

Every figure gives its source: extracted (the six drawn leaf cells extracted with capacitance, the sequencer's standard cells from the kit's SPICE netlists, the wiring between the cells estimated), schematic, or model. Figures marked CI are from ``signoff run signoff/sagwake.toml`` as run by ``.ci/run``. The amplify-phase figures take their operating point from a transient of the clocked stage in the same deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source, run
   * - OTA DC gain (dB)
     - at least 55 (stretch 60)
     - 64.1
     - 64.9
     - 61.5
     - extracted, CI
   * - OTA unity-gain frequency, stage load (MHz)
     -
     - 39.5
     - 33.2
     - 44.3
     - extracted, CI
   * - Differential loop phase margin (deg)
     - at least 60
     - 86.7
     - 87.8
     - 86.3
     - extracted, CI
   * - Common-mode loop phase margin (deg)
     - at least 45
     - 86.1
     - 80.4
     - 86.5
     - extracted, CI
   * - Boost loop phase margin (deg)
     - at least 60
     - 79.7
     - 79.8
     - 79.2
     - extracted, CI
   * - Stage gain
     - 1.98 to 2.02
     - 1.9960
     - 1.9965
     - 1.9938
     - extracted, CI
   * - Settling to 0.1 %, 0.5 V differential step (ns)
     - at most 150
     - 129.3
     - 124.5
     - 128.6
     - extracted, CI
   * - Overshoot past the final value, share of the step (%)
     - at most 1 (own row)
     - 0
     - 0
     - 0.0003
     - extracted, CI
   * - Enable to ready, worst wake-up (ns)
     - at most 2000
     - 1220
     - 1221
     - 1220
     - extracted, CI
   * - First output against its final value (%)
     - at most 0.1
     - 0.00021
     - 0.00018
     - 0.00012
     - extracted, CI
   * - Output common mode against vcm (mV)
     - at most 15
     - 0.58
     - 0.47
     - 0.42
     - extracted, CI
   * - Analog supply current, running (uA)
     - at most 300 at tt
     - 233
     -
     -
     - extracted, CI
   * - Analog supply current, powered down (nA)
     - at most 500 at ff_hot
     -
     -
     - 73
     - extracted, CI
   * - Input-referred offset sigma, 30 samples (mV)
     - at most 3 at tt
     - 1.51
     -
     -
     - extracted, CI
   * - Output noise, closed-loop bandwidth (uV rms)
     - stretch, below 200 at tt
     - 275 (missed)
     -
     -
     - extracted, estimate from .noise, CI
   * - Output common mode after a 50 mV, 10 ns step of vdda, worst output (mV)
     - at most 15 (own row)
     - 3.54
     - 3.30
     - 4.60
     - extracted, CI
   * - Differential output after a supply step, against before it (%)
     - at most 0.1 (own row)
     - 0.015
     - 0.016
     - 0.021
     - extracted, CI
   * - Bias within 1 % after enable (ns)
     - at most 400
     - 293
     - 319
     - 282
     - extracted, CI
   * - Model against transistors, settled output (mV)
     - at most 3
     - 0.193
     - 0.160
     - 0.405
     - model and extracted, CI
   * - Gain error (%)
     -
     - -0.191
     - -0.167
     - -0.304
     - core extracted, ``make linearity`` before the leaf cells were drawn
   * - Integral nonlinearity, full scale (%)
     -
     - 0.0030
     - 0.0027
     - 0.0076
     - core extracted, ``make linearity`` before the leaf cells were drawn

The settling figures at gain 2, and at gain 4 at tt and ff_hot, are the return of the output into its band after the testbench's next input edge, 115 ns into the amplify phase. That edge reaches the outputs through the drawn sampling switches, whose source and drain strips couple a to b by 3.8 fF, moves them by up to 0.30 % of the final value (1.5 mV) and is worked off 8 to 14 ns after the edge. The step itself settled in 66.5 ns at tt before the leaf cells were drawn. The output taken at the end of the phase is not moved by an edge that ends 32 ns or more before phi2 falls (design review, L3). The slowest return is at gain 4 at ss_cold, whose output is back in its band by its settling figure, 145.9 ns after phi2 rises and 31.4 ns after the testbench's edge begins (stage4, extracted, CI).

The model and the linearity record are described in the model note, the mismatch spread of the common mode and gain in the common-mode spread note, and the ranges' crossings in the crossings note. The OTA note has the operating point of every OTA device.

Supply rejection
----------------

The common-mode supply rejection is the ratio of a small signal on vdda to the change it gives in the output common mode, (outp + outn)/2. It comes from .ac on the frozen amplify phase at both gains, leaf cells extracted (tt from the run of ``make plots``, ss_cold and ff_hot from ``signoff sim signoff/sagwake.toml psrr psrr4 --corner ss_cold,ff_hot -j 2``).

.. list-table::
   :header-rows: 1

   * - Common-mode supply rejection (dB)
     - tt
     - ss_cold
     - ff_hot
   * - Gain 2, 10 kHz
     - 22.9
     - 22.7
     - 21.1
   * - Gain 2, 100 kHz
     - 22.9
     - 22.7
     - 21.1
   * - Gain 2, 1 MHz
     - 22.4
     - 22.3
     - 20.5
   * - Gain 4, 10 kHz
     - 22.9
     - 22.7
     - 21.1
   * - Gain 4, 100 kHz
     - 22.9
     - 22.7
     - 21.1
   * - Gain 4, 1 MHz
     - 22.4
     - 22.3
     - 20.5

The rejection is flat from 1 kHz to about 1 MHz, is lowest near 7 MHz (19.6 dB at tt) and rises again past the common-mode loop's crossover (19 MHz at tt and gain 2, ``signoff sim signoff/sagwake.toml loop --corner tt``). Within the loop's bandwidth the loop moves vcmfb so that the sinks stay balanced against the PMOS sources as the bias follows the supply. vcmfb is coupled to the outputs only through Cc and Cs, against the sink gate capacitance, so the output common mode moves by several times that change of vcmfb, and the loop gain does not reduce it. The bias's mirror was changed to follow the supply half as much (the bias note), which raised the rejection at 10 kHz from 16.0, 16.5 and 13.8 dB at tt, ss_cold and ff_hot (the same command on the earlier bias) to the figures above. The gain setting changes only the differential connections of the network, so both gains give the same figure. The testbench has no mismatch and gives no differential figure.

The .ac on the frozen amplify phase leaves out the refresh and the sampling, so the figure is that of the continuous path (the OTA, the bias and the CMFB capacitors held in phase 2). The sampled outputs under a supply step, with the refresh and the sampling in place, are given by the supply-step testbench in the CMFB note. A 50 mV step of vdda in 10 ns moves the next output's common mode by 3.3 to 4.6 mV at every corner and both gains, and the refresh works it off by about 30 % a period (``signoff run signoff/sagwake.toml``, extracted core). The differential output stays within 0.04 % of its value before the step.

.. figure:: datasheet_psrr.png

   Common-mode supply rejection in the amplify phase at both gains, tt (``make plots``).

Curves
------

The curves are made by ``make plots`` (scripts/datasheet_plots.py) from the data of ``signoff sim signoff/sagwake.toml stage stage4 loop noise noise4 psrr psrr4 --corner tt -j 2``, leaf cells extracted, and each picture names that run.

.. figure:: datasheet_wakeup.png

   Wake-up with en just after a phi1 edge: differential output, en and ready, and the first valid output.

.. figure:: datasheet_settling.png

   One amplify phase of the alternating full-scale input at gain 2 (0.25 V) and gain 4 (0.125 V), and the distance of each from its final value against the 0.1 % band. The dip at 120 ns is the testbench's next input edge, 115 ns into the phase, coupled through the open sampling switches.

.. figure:: datasheet_loops.png

   Loop gain and phase of the differential and common-mode loops in the amplify phase (Tian's method).

.. figure:: datasheet_noise.png

   Differential output noise density in the amplify phase at both gains (estimate from .noise).

Sequencer
---------

The sequencer is 26 standard cells of the kit after the stock OpenROAD flow (flow testbench, CI), on a 61 by 61 um die. Its own testbench, reset test and flow are described in the sequencer note.

Layout
------

Every analog leaf cell is drawn by its own KLayout script from the kit's PCells (``make layout``). The OTA is 56.5 by 90.4 um, the CMFB 30.2 by 18.2 um, the capacitor array 73.0 by 69.3 um, the bias 47.9 by 100.7 um, the phase drivers 49.4 by 32.7 um and the switch 64.6 um2. The layout note has the floorplans, the matching and the pictures of all six.

.. figure:: sagwake_ota_layout.png

   sagwake_ota

.. figure:: sagwake_cmfb_layout.png

   sagwake_cmfb
