# CLOCKS
# Times in ns and capacitance in pF, as in the kit's Liberty.
# phi1 and phi2 come from one 2 MHz generator, so paths between them are timed: phi1 is high from 10 to 240 ns
# and phi2 from 260 to 490 ns of each 500 ns period.
create_clock -name phi1 -period 500 -waveform {10 240} [get_ports phi1]
create_clock -name phi2 -period 500 -waveform {260 490} [get_ports phi2]
# The generator's jitter and the spread of its two edges, small against the 20 ns between the phases
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation: 5% on cell and net delays, early and late, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The phase generator and the control logic drive the ports with no more than a four-times buffer.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# en, rst_n and gain4 are asynchronous. Their budget is nominal, 20 ns after phi1 rises, and they have no
# hold relation: the assertion of en and rst_n clears every flop at once, sync1 and sync2 take their release,
# and g4 resolves a gain4 change that meets its phi1 edge long before phase 2 uses it.
set async_inputs [get_ports {en rst_n gain4}]
set_input_delay -clock phi1 -max 20 $async_inputs
set_input_delay -clock phi1 -min 0 $async_inputs
# Asynchronous inputs: no hold or removal relation to either phase
set_false_path -hold -from $async_inputs

# OUTPUTS
# Each output drives a few transistor gates of the analog stage or the first gate of the phase generator.
set_load 0.005 [all_outputs]
# pre, pwr_en and pwr_enb must be settled when phi1 falls, where the phase generator ends phase 1 or holds it;
# 20 ns is left for its gates and the bias switches. Their minimum delay is 0: the stage takes them at the
# same phi1 that the sequencer sees at its pin.
set phase1_outputs [get_ports {pre pwr_en pwr_enb}]
set_output_delay -clock phi1 -clock_fall -max 20 $phase1_outputs
set_output_delay -clock phi1 -clock_fall -min 0 $phase1_outputs
# g4 steers p2f and p2s in the phase generator, so it must be settled 20 ns before phi2 rises and must not
# change before phi2 falls. It changes at phi1 rising, inside the 20 ns gap after phi2.
set_output_delay -clock phi2 -max 20 [get_ports g4]
set_output_delay -clock phi2 -clock_fall -min 0 -add_delay [get_ports g4]
# ready and gain4_out rise with phi2 and must be settled when phi2 falls, where the output is taken. Both leave
# the stage for the pad ring: the kit's output pad takes at most 0.047 pF on c2p, and 0.1 pF leaves about as
# much again for the wire.
set pad_outputs [get_ports {ready gain4_out}]
set_load 0.1 $pad_outputs
set_output_delay -clock phi2 -clock_fall -max 20 $pad_outputs
set_output_delay -clock phi2 -clock_fall -min 0 $pad_outputs
