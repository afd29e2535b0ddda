sagwake_seq
===========

Design
------

The wake-up sequencer (rtl/sagwake_seq.sv) powers the analog stage, holds the CMFB precharge for the bias's start, raises ready at the first valid amplify phase and registers the gain setting. It has five flops.

- pwr_en is en and rst_n, and pwr_enb its complement. pre rises with pwr_en.
- sync1 and sync2, on the rising edge of phi1, form a synchroniser for en. Their reset is pwr_en low, so en low or rst_n low clears them at once, and they take only the release of en from the clock. pre falls when sync2 sets, at the second phi1 rising edge after en.
- ready is registered from sync2 on the rising edge of phi2, so it rises at the start of the first amplify phase and is stable when the output is taken at that phi2's falling edge. It is cleared with the synchroniser.
- g4 and gain4_out carry the gain setting, as described below.

Any low pulse on en, however short, clears every flop and restarts the whole wake-up with precharge.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - phi1, phi2
     - input
     - Two-phase clock, 2 MHz
   * - en
     - input
     - Wake request, asynchronous
   * - rst_n
     - input
     - Reset, active low, asynchronous
   * - gain4
     - input
     - Gain of 4 when high, asynchronous
   * - pwr_en, pwr_enb
     - output
     - Power enable of the bias and OTA, and its complement
   * - pre
     - output
     - CMFB precharge, holds phase 1
   * - ready
     - output
     - First valid amplify phase reached
   * - g4
     - output
     - Gain setting of the sample in progress, to the phase generator (p2f and p2s)
   * - gain4_out
     - output
     - Gain of the output taken at this phi2 falling edge

.. list-table::
   :header-rows: 1

   * - Flop
     - Clock
     - Input
     - Cleared by
   * - sync1
     - phi1 rising
     - 1
     - en or rst_n low
   * - sync2
     - phi1 rising
     - sync1
     - en or rst_n low
   * - ready
     - phi2 rising
     - sync2
     - en or rst_n low
   * - g4
     - phi1 rising
     - gain4
     - en or rst_n low
   * - gain4_out
     - phi2 rising
     - g4
     - en or rst_n low

In the whole-stage testbenches the sequencer is synthesised by Yosys to the kit's standard cells (scripts/synth_seq.ys) and simulated on their transistor netlists.

Gain setting
~~~~~~~~~~~~

g4 takes gain4 at every phi1 rising edge, at the start of the sample phase. The phase generator uses it only in phase 2, at least 250 ns later, so this one flop resolves an asynchronous change. A change of gain4 applies to the sample that starts at the next phi1 rising edge, and its output is taken at the following phi2 falling edge, about 480 ns after that edge. Every capacitor is reset in phase 1, so this first sample is already valid at the new gain. ready stays high and no sample is lost.

gain4_out takes g4 at the phi2 rising edge, together with ready, and holds it through the amplify phase. At each phi2 falling edge it gives the gain of the output taken there, which is the gain4 level sampled at the phi1 edge that started that sample.

A change of gain4 inside g4's setup and hold window at a phi1 edge can land on either side, so the output 480 ns later may be at the old or the new gain. Both are valid samples, and gain4_out tells the consumer which one it got, so the consumer takes the gain of each output from gain4_out.

en low or rst_n low clears g4 and gain4_out with the other flops. The first phi1 edge of a wake-up loads g4 before pre falls at the second, and the first output with ready high is at the gain sampled at that second edge.

Testbench and reset test
------------------------

The command testbench ``logic`` (benches/logic_bench.py) runs logic_tb and the reset test each on the RTL and on the Yosys netlist of the kit's cells (build/seq/sagwake_seq.v), and prints their summed counts for the rows logic_bench and logic_reset. The netlist runs use the kit's Verilog cell models, whose delays are zero. Icarus refuses the ``ifnone`` paths of 17 cells in the kit's library, none of which the netlist uses, so the testbench compiles only the cells that the netlist uses.

benches/logic_tb.sv is a self-checking testbench of the sequencer inside the real-number model. The model runs at the edge of the specification's rows, so that it stands for the slowest stage that the specification allows: a bias start of 400 ns (bias_start), an OTA gain of 55 dB (ota_gain), and a single pole that settles to 0.1 % in 150 ns (settling) at gain 4, where the feedback factor is lower. Its capacitors are the design's eight units of 100 fF a side (Cs 4, Cf 2, Cx 2), and its other parameters are the design's nominal sizes. The input is 0.125 V differential, full scale at gain 4. The testbench drives:

- en rising every 2.5 ns across a whole period at alternating gains, and exactly on, just before and just after the phi1 and phi2 edges at both gains
- gain4 changing while ready is high, every 2.5 ns across a period, exactly on, 10 ps, 0.5 ns and 2 ns before and after a phi1 edge, on and near the phi2 edges, and in pulses between and across phi1 edges
- gain4 changing while en is low (between and across a phi1 edge, on the edge), as en falls, as en rises, and in precharge before, between and just before the first two phi1 edges
- en low pulses of 1 ns to 1.2 us while ready is high, between and across phi1 edges, and pulses during the precharge
- rst_n low while idle, in precharge before and after the first phi1 edge, across the second, after pre falls, while ready is high, and with gain4 changing under reset
- the clock stopped with en high in precharge, after pre falls and while ready is high, gain4 and en moved while the clock is stopped

At every change it checks pwr_en and pwr_enb against en and rst_n, that pre rises with pwr_en and falls only on the second phi1 rising edge after en (the third when en comes within 1 ns of an edge), that ready rises only on the first phi2 rising edge after pre falls, that pre and ready are never high together, that both drop at once with en or rst_n, and that no output is unknown. While ready is high, every output at a phi2 falling edge must be within 0.1 % of the output two amplify phases later with the input and gain held, and its common mode within 15 mV of vcm.

For the gain setting the testbench keeps its own reference of g4 and gain4_out and compares both with it 1 ps after every clock edge. g4 must take gain4 at each phi1 rising edge. Where gain4 changed within 1 ns before the edge or on it, or en rose within 1 ns before it, either value is accepted, and the reference then follows the value that g4 took. gain4_out must take g4 at each phi2 rising edge, and at each phi2 falling edge it must equal the gain4 level taken at the phi1 edge that started the sample. g4 may change only at a phi1 rising edge and gain4_out only at a phi2 rising edge, or either one with a clear, and both are low while en or rst_n is low. Every output with ready high must be within 1 % of the gain that gain4_out reports, taken with the OTA's finite gain, so a gain4_out that lags or leads the amplify phase by one sample fails.

benches/logic_reset.sv starts four sequencers from power-up with every flop unknown, asserts rst_n at time 0 with en low and high and the clocks running, releases it, and samples the six outputs 1 ps after every edge and every 1 ns. gain4 is high in two of the units and then in the other two, and high in all of them under the second reset. Every unknown or floating value counts, and every unit must have raised ready and reported gain 4 once.

Figures from ``signoff sim signoff/sagwake.toml logic``, the sequencer in the model:

.. list-table::
   :header-rows: 1

   * - Figure
     - RTL
     - Netlist
   * - Checks made by logic_tb
     - 50882
     - 50930
   * - Failures (logic_bench, at most 0 in sum)
     - 0
     - 0
   * - Reset test samples
     - 32054
     - 32054
   * - Unknown outputs (logic_reset, at most 0 in sum)
     - 0
     - 0

Two logic faults are planted, each applied to a copy of the project and followed by ``make seq`` and the same command:

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - Failures, RTL and netlist
   * - tests/faults/pre_released_early.patch
     - pre released from sync1, one phi1 edge early
     - 739 and 735
   * - tests/faults/g4_clocked_on_phi2.patch
     - g4 clocked on phi2 instead of phi1
     - 2130 and 2136

The first fails because pre is not held at the first edge and ready does not come at the first phi2 edge after pre falls. The second fails because g4 changes at phi2 rising, gain4_out reports the sample before, and 217 outputs on the RTL are not at the gain that gain4_out reports.

Note that the RTL clears its flops only on a change of clear_n. A testbench that starts with en and rst_n low from their declarations gives no such change at time 0, and ready stays unknown until the first phi2 edge. Gates and silicon are level-sensitive. The reset test therefore asserts rst_n with a nonblocking assignment at time 0, and a chip-level testbench should do the same.

Flow
----

``make flow`` (flow/run_flow.sh) takes the RTL through the kit's stock OpenROAD flow for ihp-sg13g2 into build/flow, and then times the routed design once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), each alone, with the flow's parasitics and a derate of 5 % early and late. The command testbench ``flow`` (benches/flow_figures.py) runs it and reads the router's violation count and the worst slacks.

The constraints (flow/sagwake_seq.sdc) time phi1 and phi2 as two clocks of one generator. en, rst_n and gain4 get a 20 ns input delay after phi1 with no hold relation. pre, pwr_en and pwr_enb are required 20 ns before phi1 falls. g4 is required 20 ns before phi2 rises and must not change before phi2 falls, since it steers p2f and p2s. ready and gain4_out are required 20 ns before phi2 falls and drive 0.1 pF each towards the pad ring, where the kit's output pad takes at most 0.047 pF.

Figures from ``signoff sim signoff/sagwake.toml flow``, which runs the same bench as CI, on the routed layout with the flow's parasitics:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 189.15
     - 189.52
   * - Hold slack (ns)
     - 0.766
     - 0.293
   * - Routing violations
     - 0
     -

The routed block is 26 cells with 410 um2 of cell area on a 61 by 61 um die (71 % of the core rows): 5 flops, 3 logic cells and a tie cell, 6 clock buffers and a clock load inverter, 9 port buffers, and one delay cell from hold repair on sync1 to sync2. The worst setup path is rst_n to pwr_en, and the worst hold path sync1 to sync2. g4 keeps 20.6 ns of hold slack against phi2 falling at the slow corner.

The following were met while setting up the flow:

- The platform's power grid needs a core of 54 um for its TopMetal stripes and stopped with PDN-0185 on this block. flow/pdn.tcl keeps the platform's grid with a stripe pitch of 20.16 um.
- With a hold margin of 50 ps the fast corner kept only 64 ps of hold slack on sync1 to sync2, which share a phi1 edge. A margin of 100 ps makes the flow add one delay cell there.
- The platform's Liberty files are an older revision than the kit's, so the flow reads the kit's own, the same that the project's synthesis and the timing use.

Not checked by the flow testbench: the KLayout DRC of the routed GDS (one run of the flow's ``make drc`` outside the testbench, before the gain setting was added, reported 13 density and fill-coverage errors, since no metal fill is placed, and no width or spacing error), the via enclosure rules that the router skips (DRT-0349), and RC corners, since the flow writes one nominal SPEF.
