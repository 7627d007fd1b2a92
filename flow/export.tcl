# rimsar SAR logic antenna check and netlist

set results $::env(FLOW_RESULTS)

# load the routed design
read_db $results/6_final.odb

# check the antenna rule on the routed wires
check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)

# write the netlist with the kit's port order
write_cdl -masters $::env(FLOW_MASTERS) $::env(FLOW_CDL)
puts "cdl $::env(FLOW_CDL)"
