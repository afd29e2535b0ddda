foreach name {SAGWAKE_LIB SAGWAKE_ODB SAGWAKE_SPEF SAGWAKE_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "corner_timing: $name does not name a readable file"
    exit 1
  }
}
# One corner's Liberty alone, on the routed database with the flow's parasitics
read_liberty $::env(SAGWAKE_LIB)
read_db $::env(SAGWAKE_ODB)
read_sdc $::env(SAGWAKE_SDC)
set_propagated_clock [all_clocks]
# The figures are defined with a 5% derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(SAGWAKE_SPEF)

# An endpoint without a clock or constraint would leave a slack that looks met
if {![check_setup -verbose]} {
  puts stderr "corner_timing: check_setup found unclocked or unconstrained points"
  exit 1
}
report_parasitic_annotation
puts "library [get_name [get_libs *]]"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
