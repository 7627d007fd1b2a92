# rimsar SAR logic slack at one corner

# The SDC runs in this scope and sets variables of its own, so the inputs stay in env.

# load one Liberty corner and the routed design
puts "corner $::env(FLOW_CORNER)"
read_liberty $::env(FLOW_LIBERTY)
puts "liberty $::env(FLOW_LIBERTY)"
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "derate early 0.95 late 1.05"

# read the extracted parasitics
read_spef $::env(FLOW_RESULTS)/6_final.spef
puts "parasitics $::env(FLOW_RESULTS)/6_final.spef"

# check the constraints
puts "check_setup"
check_setup -verbose
puts "check_setup done"

# report the worst slack and its paths
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
