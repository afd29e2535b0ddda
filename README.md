# sagwake

sagwake is a duty-cycled, fully differential switched-capacitor amplifier with a gain of 2 or 4, for the current-sense channel of a power-management chip on IHP SG13G2. It is powered down between conversions and gives a valid output within 2 us of enable. A folded-cascode OTA with a PMOS input pair and regulated NMOS cascodes amplifies in a flip-around stage (eight capacitor units a side, bottom-plate sampling), and a Senderowicz switched-capacitor CMFB, whose capacitors are precharged at wake-up, holds the output common mode through every sink of the OTA. A beta-multiplier bias on rppd with a start-up branch, transmission-gate switches, a cap_cmim gain array and a SystemVerilog wake-up sequencer complete the stage. It runs from 1.08 to 1.32 V over -20 to 85 C on sg13_lv devices and drives 1 pF per side. Every analog leaf cell (the OTA, the CMFB, the switch, the capacitor array, the bias and the phase drivers) is drawn by script, and every testbench simulates their extractions, with only the wiring between the cells estimated.

```
               phi1, phi2 (2 MHz)                  en, rst_n, gain4
                      |                                |
                      v            pre, g4             v
              +---------------+ <------------ +-----------------+
              | sagwake_phase |               |   sagwake_seq   |---> ready, gain4_out
              +---------------+               +-----------------+
                      | p1 p1d p2 p2f p2s and          | pwr_en, pwr_enb
                      | complements                    |
                      v                                v
   inp, inn -->  switches and caps  --> vgp, vgn --> sagwake_ota ==> outp, outn
                 (sagwake_switch,        ^              ^   |         (1 pF each)
                  sagwake_caps)          |  vcmfb       |   |
                                    sagwake_cmfb <------+---+
                                         ^ vcm, vbn     ^
                                         |              | vbp vbpc vbnc vbn
                                    vcm (reference)  sagwake_bias
```

In phase 1 the OTA inputs are pulled to vss, the outputs are reset to vcm, and the input is sampled on every unit: Cs (four units a side), Cf (two) and Cx (two). In phase 2 Cf is flipped around the OTA and Cs returns to vcm. Cx goes around the OTA with Cf at gain 2 (phase p2f) and to vcm with Cs at gain 4 (phase p2s), so the differential output is twice or four times the sampled input. The OTA inputs sit near ground, which leaves room for the PMOS pair's tail at 1.08 V. The bias gives vbp, vbpc and vbnc to the OTA, and vbn, the precharge level of vcmfb, to the CMFB. At wake-up, en powers the bias and OTA and raises pre, which holds phase 1 and precharges the CMFB. pre is released at the second phi1 rising edge after en, and ready rises with phi2 at the first amplify phase. The first output is taken at the falling edge of that phi2. gain4 is registered at every phi1 rising edge and applies to the sample that starts there, and gain4_out, registered at phi2 rising, gives the gain of the output taken at that phi2's falling edge (the datasheet's Gain setting section).

## Results

Figures from `signoff run signoff/sagwake.toml` at the three corners of the specification: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, wcs passives) and ff_hot (1.32 V, 85 C, bcs passives), as `.ci/run` runs it on a clean clone of the leaf-cell layout change. Every figure is from the six drawn leaf cells extracted (sagwake_ota, sagwake_cmfb, sagwake_switch, sagwake_caps, sagwake_bias and sagwake_phase, capacitance only), with the sequencer's standard cells from the kit's SPICE netlists and the wiring between the cells estimated, except the model's rows, which compare the real-number model with that stage. The frozen amplify-phase figures (OTA gain, phase margins, boost loop, noise) take their operating point from a transient of the clocked stage in the same deck. Each gain-4 figure (column "4") is a row of the project's own with the limit of its gain-2 row, the gain scaled. A blank gain-4 cell is a figure that does not depend on the setting or was not run at gain 4.

| Row | Limit | tt, 2 | tt, 4 | ss_cold, 2 | ss_cold, 4 | ff_hot, 2 | ff_hot, 4 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| OTA DC gain (dB) | at least 55 (stretch 60) | 64.1 | | 64.9 | | 61.5 | |
| Differential loop phase margin (deg) | at least 60 | 86.7 | 88.4 | 87.8 | 89.1 | 86.3 | 88.2 |
| Common-mode loop phase margin (deg) | at least 45 | 86.1 | 85.7 | 80.4 | 79.5 | 86.5 | 86.2 |
| Boost loop phase margin (deg) | at least 60 (own row boost_phase_margin) | 79.7 | | 79.8 | | 79.2 | |
| Stage gain | 1.98 to 2.02, and 3.96 to 4.04 | 1.9960 | 3.9842 | 1.9965 | 3.9861 | 1.9938 | 3.9765 |
| Settling to 0.1%, 0.5 V differential step (ns) | at most 150 | 129.3 | 129.8 | 124.5 | 145.9 | 128.6 | 124.9 |
| Overshoot past the final value, share of the step (%) | at most 1 (own row overshoot) | 0 | 0 | 0 | 0 | 0.0003 | 0.00001 |
| Enable to ready, worst wake-up (ns) | at most 2000 | 1220 | 1220 | 1221 | 1221 | 1220 | 1220 |
| First output error against its final value (%) | at most 0.1 | 0.00021 | 0.00030 | 0.00018 | 0.00025 | 0.00012 | 0.00003 |
| Output common-mode error (mV) | at most 15 | 0.58 | 0.58 | 0.47 | 0.45 | 0.42 | 0.43 |
| Common-mode error of the first output, worst wake-up (mV) | at most 15 (own row wake_first_cm_error) | 0.58 | 0.58 | 0.15 | 0.15 | 0.42 | 0.43 |
| Output common mode after a 50 mV, 10 ns step of vdda, worst output (mV) | at most 15 (own rows supply_step_cm) | 3.54 | 3.55 | 3.30 | 3.30 | 4.60 | 4.61 |
| Differential output after a supply step, against before it (%) | at most 0.1 (own rows supply_step_differential) | 0.015 | 0.029 | 0.016 | 0.032 | 0.021 | 0.038 |
| Analog supply current, running (uA) | at most 300 at tt | 233 | 233 | | | | |
| Analog supply current, powered down (nA) | at most 500 at ff_hot | | | | | 73 | |
| Input-referred offset sigma, 30 samples (mV) | at most 3 at tt | 1.51 | 1.51 | | | | |
| Output noise, estimate from .noise (uV rms) | stretch, below 200 at tt (gain 2) | 275 (missed) | 426 | | | | |
| Bias within 1% after enable (ns) | at most 400 | 293 | | 319 | | 282 | |
| Bias error after a slow supply ramp (%) | at most 1 | 0 | | 0 | | 0.00001 | |
| Real-number model against the stage, settled differential output (mV) | at most 3 | 0.193 | 0.354 | 0.160 | 0.275 | 0.405 | 0.671 |

The gain-4 noise is from `signoff sim signoff/sagwake.toml noise4 --corner tt` on the same tree (the run of `make plots`), and no row gates it. Referred to the input the noise is 137 uV at gain 2 and 106 uV at gain 4, so the higher setting gives the better input resolution at a quarter of the input range. The gain-4 rows share every limit with gain 2, the gain's own scaled, and the settling at ss_cold (145.9 ns) is the figure with the least margin in the table. Three attempts at more bandwidth through the bias current are recorded in the design review (G1) and the crossings note. The bias change of the common-mode issue took it from 147.7 to 142.6 ns, and the drawn leaf cells to 145.9 ns.

With the switch drawn, its source and drain strips couple a to b by 3.8 fF. The stage testbench changes its input 115 ns into each amplify phase, and that step now reaches the outputs through the open sampling switches and their Cf and Cx plates, which sit on the outputs in phase 2. The output moves by up to 0.30 % of its final value (1.5 mV) 4.5 ns after the input's edge and is back within the 0.1 % band 8 to 14 ns after it, and that return is the settling figure at gain 2 and at gain 4 at tt (66.5 ns for the step alone at tt before the leaf cells were drawn). At gain 4 at ss_cold the step itself still sets the figure. The output taken at the end of the phase is not moved by an edge that ends 32 ns or more before phi2 falls (the datasheet's settling paragraph gives the bound).

The mode testbench changes gain4 while the stage runs at alternating full-scale input: in the middle of phase 1, in the middle of phase 2, and 90 ps before two phi1 rising edges, inside the window of the g4 flop. Its rows are the project's own and hold at every corner:

| Row | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| Outputs at another gain than gain4_out reports, or at another setting than gain4 held at their phi1 edge | 0 | 0 | 0 | 0 |
| Outputs with ready low | 0 | 0 | 0 | 0 |
| Every output against the later outputs at its setting and input (%) | at most 0.1 | 0.00055 | 0.00042 | 0.00025 |
| Output common mode of every output (mV) | at most 15 | 0.57 | 0.49 | 0.40 |

The stage testbench wakes the stage three times at gain 2: en just after a phi1 edge, en just before one, and after a 100 ns low pulse on en while running. At tt ready came 1220 ns, 780 ns and 1110 ns after en, and the first outputs were within 0.00021% of the output two amplify phases later, with their common mode within 0.58 mV of vcm. The gain-4 testbench (stage4) wakes it twice, en just after and just before a phi1 edge, with gain4 held high, and checks that gain4_out is high at every output.

The project's own rows on one wake-up at full swing, judged on 30 fixed-seed mismatch samples at tt at mean plus and minus three sigma (testbench offset, which then takes the offset at zero input, same run):

| Row | Limit | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
| --- | --- | --- | --- | --- | --- |
| First output's common mode against vcm (mV) | within 15 | -0.85 | 4.51 | -14.39 | 12.70 |
| Common mode two amplify phases later (mV) | within 15 | -0.74 | 2.62 | -8.60 | 7.11 |
| Gain from the two later amplify phases | 1.98 to 2.02 | 1.9960 | 0.00043 | 1.9947 | 1.9973 |

The first output's common-mode spread grew from 10.3 to 12.9 mV at three sigma when the array was split and the Cx switches were added, was 12.8 mV after the common-mode issue, and is 14.4 mV with every leaf cell extracted, on the same 30 seeds. The extraction splits the bias, the switches and the phase drivers into their drawn fingers, each with a mismatch draw of its own, so the draws of a seed fall differently, and a sigma from 30 samples is itself uncertain by about 13 %. It is within its row. That issue's goal of 7.5 mV is not met and stands in signoff/pending, with seven attempts in the common-mode spread note: the spread is the bias replica's mismatch times the divider of the CMFB capacitors against the sink gates, and larger CMFB capacitors (9.5 mV at best, on the schematics) cost the gain-4 settling row at ss_cold.

The supply-step testbenches (supply_step and supply_step4) step vdda by 50 mV in 10 ns during an amplify phase and back during a later one, and judge every output after each step against vcm and against the output of the same input before the step. The bias's mirror was changed so that its current follows the supply half as much (the bias note), which took the first output after the step from 7.8 to 3.5 mV at tt. On 30 mismatch samples at tt (`make supply-step-spread`, with the core alone extracted, before the leaf cells were drawn) it lies between -2.4 and 9.0 mV at three sigma, and the CMFB note has the outputs, vcmfb and vbn through the steps.

Each drawn cell has its own configuration of kind analog (signoff/CELL.toml), in which signoff runs the kit's DRC deck, LVS and the extraction, and judges one row on that cell extracted, with the other cells from their schematics. All six pass DRC with no error, match in LVS and end in SIGNOFF PASS in the same CI run:

| Cell | Row on the cell extracted | Limit | Worst of tt, ss_cold, ff_hot |
| --- | --- | --- | --- |
| sagwake_ota | DC gain (dB) | at least 60 | 61.1 |
| sagwake_cmfb | common-mode phase margin, OTA from its schematic (deg) | at least 45 | 79.7 |
| sagwake_caps | (Cs + Cf)/Cf against 2 and 4, both sides (%) | within 0.1 | 0.0053 |
| sagwake_switch | on-resistance at vcm (ohm) | at most 5000 | 3933 |
| sagwake_bias | bias within 1 % after enable, OTA and CMFB from their schematics (ns) | at most 400 | 329.6 |
| sagwake_phase | non-overlap of p1d and p2, p2f, p2s (ns) | at least 16 | 16.56 |

Two planted layout faults, a via stack left out of the CMFB script and a Cs unit of the array typed as a Cf unit in its map, fail LVS in their cells' configurations. `make rules` measures LU.b and the wide-metal spaces on every drawn cell with the project's own script, and finds no violation. The layout note (doc/layout.rst) has the floorplans, pictures and areas.

The same run judges the sequencer (testbench logic, the RTL and the Yosys netlist each inside the model, and both in the reset test) and its OpenROAD flow (testbench flow), each once:

| Row | Limit | Figure |
| --- | --- | --- |
| Failed checks of the sequencer testbench around the model (50882 checks on the RTL, 50930 on the netlist) | 0 | 0 |
| Unknown outputs in the reset test (32054 samples each on RTL and netlist) | 0 | 0 |
| Routing violations | 0 | 0 |
| Setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | 189.15, 189.52 |
| Hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | 0.766, 0.293 |

Four planted faults are caught in the faults check of the same run: the bias's start-up capacitor returned to vdda instead of vss, in the schematic and the layout alike (bias_ramp), the feedback capacitors (Cf and Cx) sampling vcm instead of the input (model_agreement, since the block runs that set the model's parameters give the same figures with it), pre released one phi1 edge early (logic_bench), and g4 clocked on phi2 instead of phi1 (logic_bench). The two layout faults fail LVS in their cells' own configurations (above).

The crossings of the ranges (temperature and supply corners, passives against transistors, split supplies) are recorded in doc/crossings.rst, and the review cases in doc/design_review.rst. The real-number model, its parameters and the linearity record are in doc/sagwake_model.rst, the sequencer's testbenches and flow in doc/sagwake_seq.rst, and the datasheet in doc/datasheet.rst. `signoff/pending` lists the missed stretch noise row and the gain-4 gain at the crossing ff_hot_low (1.08 V, 85 C), which `make crossings` records and CI does not run.

## Getting started

Two commands on a fresh machine of this kind, from the repository root:

```
make stage      # builds every netlist and runs the whole stage at tt, printing its figures
bash .ci/run    # installs what is missing, builds everything, runs the unit tests and sign-off
```

The project needs the sign-off command `signoff` (read `signoff help`), xschem, ngspice, Yosys, KLayout, Magic, netgen, Icarus Verilog, Verilator (for `make model-speed` only), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with venv, and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). `make venv` puts NumPy, pytest, Matplotlib and KLayout's Python module in a virtual environment under build/, since the system's python3 may refuse pip. Only a last line of `SIGNOFF PASS` is signed off. All seven configurations now end in `SIGNOFF PASS`. The stretch noise row is missed, and a stretch row gates nothing.

The test command is `make test`: it runs the unit tests of the measurement code (`make unit`), the project's own layout rule check on every drawn cell (`make rules`) and `signoff run` on every configuration in `signoff/` (`make check`). Records that CI does not run are make targets: `make crossings`, `make linearity`, `make ota-op`, `make frozen-without-dc`, `make model-speed` (the model's run time over 1 ms of conversions in Icarus and Verilator), `make supply-step-spread` (the supply step on 30 mismatch samples), `make pictures` and `make plots` (the datasheet's curves). `make flow` runs the sequencer's flow alone.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem/ | Leaf schematics and symbols, maintained in xschem or as text. The capacitor array is typed out by `caps_sheet.py`, committed beside it |
| spice/ | The top level `sagwake.spice`: switch network, analog stage and the whole stage with its logic |
| layout/ | The KLayout scripts that draw sagwake_ota and sagwake_cmfb into build/gds |
| rtl/ | The wake-up sequencer `sagwake_seq.sv` |
| model/ | The real-number model `sagwake_model.sv` |
| flow/ | The sequencer's OpenROAD flow script, its configuration, constraints and corner timing |
| scripts/ | Synthesis and typing scripts of the sequencer, the layout rule check, the layout pictures and the datasheet's curves |
| benches/ | ngspice testbenches of the rows, their fixtures and measurement code, the boost loop's probe script, the model testbench, the sequencer's Icarus testbenches and the flow's figures |
| benches/blocks/ | Block testbenches for the notes in doc/, run by hand with `signoff sim` (no row uses them) |
| signoff/ | The models configuration, the drawn cells' own configurations, the locked limits (a copy) and the pending list |
| crossings/ | The configuration of the crossings, kept out of signoff/ so that CI does not run it |
| records/ | The configuration of the supply step on mismatch samples, kept out of signoff/ for the same reason |
| doc/ | The datasheet, block notes, the model and sequencer notes, the layout, crossings and common-mode spread notes, the design review table and the integration notes |
| tests/ | Unit tests of the measurement code and the model, planted faults in tests/faults/, and in tests/cases/ the listed run of the amplify-phase testbenches without their DC helpers |

The netlists and GDS are built by make and are never committed. The sequencer is synthesised by Yosys to the kit's standard cells, and its gate netlist is simulated on the kit's transistor netlists inside every whole-stage testbench.
