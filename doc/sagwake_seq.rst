sagwake_seq
===========

Design
------

The wake-up sequencer (rtl/sagwake_seq.sv) powers the analog stage, holds the CMFB precharge for the bias's start, and raises ready at the first valid amplify phase. It has three flops.

- pwr_en is en and rst_n, and pwr_enb its complement. pre rises with pwr_en.
- sync1 and sync2, on the rising edge of phi1, form a synchroniser for en. Their reset is pwr_en low, so en low or rst_n low clears them at once, and they take only the release of en from the clock. pre falls when sync2 sets, at the second phi1 rising edge after en.
- ready is registered from sync2 on the rising edge of phi2, so it rises at the start of the first amplify phase and is stable when the output is taken at that phi2's falling edge. It is cleared with the synchroniser.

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
   * - pwr_en, pwr_enb
     - output
     - Power enable of the bias and OTA, and its complement
   * - pre
     - output
     - CMFB precharge, holds phase 1
   * - ready
     - output
     - First valid amplify phase reached

In the whole-stage testbenches the sequencer is synthesised by Yosys to the kit's standard cells (scripts/synth_seq.ys) and simulated on their transistor netlists.

Testbench and reset test
------------------------

The command testbench ``logic`` (benches/logic_bench.py) runs two Icarus simulations and prints their counts for the rows logic_bench and logic_reset.

benches/logic_tb.sv is a self-checking testbench of the sequencer inside the real-number model. The model runs at the edge of the specification's rows, so that it stands for the slowest stage that the specification allows: a bias start of 400 ns (bias_start), an OTA gain of 55 dB (ota_gain), and a single pole that settles to 0.1 % in 150 ns (settling). Its other parameters are the design's nominal sizes. The testbench drives:

- en rising every 2.5 ns across a whole period, and exactly on, just before and just after the phi1 and phi2 edges
- en low pulses of 1 ns to 1.2 us while ready is high, between and across phi1 edges, and pulses during the precharge
- rst_n low while idle, in precharge before and after the first phi1 edge, across the second, after pre falls, and while ready is high
- the clock stopped with en high in precharge, after pre falls and while ready is high, and en moved while the clock is stopped

At every change it checks pwr_en and pwr_enb against en and rst_n, that pre rises with pwr_en and falls only on the second phi1 rising edge after en (the third when en comes within 1 ns of an edge), that ready rises only on the first phi2 rising edge after pre falls, that pre and ready are never high together, that both drop at once with en or rst_n, and that no output is unknown. While ready is high, every output at a phi2 falling edge must be within 0.1 % of the output two amplify phases later with the input held, and its common mode within 15 mV of vcm.

benches/logic_reset.sv starts the sequencer from power-up with every flop unknown, asserts rst_n at time 0 with en low and high and the clocks running, releases it, and samples the four outputs 1 ps after every edge and every 1 ns. Every unknown or floating value counts. It runs on the RTL and on the Yosys netlist of the kit's cells (build/seq/sagwake_seq.v) with the kit's Verilog cell models. Icarus refuses the ``ifnone`` paths of 17 cells in the kit's library, none of which the netlist uses, so the testbench compiles only the five cells that it uses.

Figures from ``signoff sim signoff/sagwake.toml logic``, RTL and model:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Checks made by logic_tb
     - 23971
   * - Failures (logic_bench, at most 0)
     - 0
   * - Reset test samples, RTL and netlist
     - 32054 each
   * - Unknown outputs (logic_reset, at most 0)
     - 0

The planted logic fault (tests/faults/pre_released_early.patch) releases pre from sync1, one phi1 edge early. It gives 690 failures: pre not held at the first edge, ready not at the first phi2 edge after pre falls, and pre never rising for en exactly on a phi1 edge.

Note that the RTL clears its flops only on a change of clear_n. A testbench that starts with en and rst_n low from their declarations gives no such change at time 0, and ready stays unknown until the first phi2 edge. Gates and silicon are level-sensitive. The reset test therefore asserts rst_n with a nonblocking assignment at time 0, and a chip-level testbench should do the same.

Flow
----

``make flow`` (flow/run_flow.sh) takes the RTL through the kit's stock OpenROAD flow for ihp-sg13g2 into build/flow, and then times the routed design once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), each alone, with the flow's parasitics and a derate of 5 % early and late. The command testbench ``flow`` (benches/flow_figures.py) runs it and reads the router's violation count and the worst slacks. The constraints (flow/sagwake_seq.sdc) time phi1 and phi2 as two clocks of one generator, give en and rst_n a 20 ns input delay after phi1 with no hold relation, and require pre, pwr_en and pwr_enb 20 ns before phi1 falls and ready 20 ns before phi2 falls.

Figures from ``signoff sim signoff/sagwake.toml model flow --corner tt -j 2``, which runs the same bench as CI:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 189.24
     - 189.56
   * - Hold slack (ns)
     - 0.796
     - 0.304
   * - Routing violations
     - 0
     -

The routed block is 17 cells (3 flops, 4 logic cells, 7 buffers from timing repair and 3 clock buffers) with 263 um2 of cell area on a 61 by 61 um die. The worst setup path is rst_n to pwr_en, and the worst hold path sync1 to sync2.

The following were met while setting up the flow:

- The platform's power grid needs a core of 54 um for its TopMetal stripes and stopped with PDN-0185 on this block. flow/pdn.tcl keeps the platform's grid with a stripe pitch of 20.16 um.
- With a hold margin of 50 ps the fast corner kept only 64 ps of hold slack on sync1 to sync2, which share a phi1 edge. A margin of 100 ps makes the flow add one delay cell there.
- The platform's Liberty files are an older revision than the kit's, so the flow reads the kit's own, the same that the project's synthesis and the timing use.

Not checked by the flow testbench: the KLayout DRC of the routed GDS (one run of the flow's ``make drc`` outside the testbench reported 13 density and fill-coverage errors, since no metal fill is placed, and no width or spacing error), the via enclosure rules that the router skips (DRT-0349), and RC corners, since the flow writes one nominal SPEF.
