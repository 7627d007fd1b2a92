# rimsar SAR logic constraints

set period 62.5
set launch_budget 5.0

# define the clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# group the ports
set decisions [get_ports {q qb}]
set rise_controls [get_ports {top vc bs[*]}]
set fall_controls [get_ports {smp cmp_en up[*] dn[*]}]
set results [get_ports {data[*] valid}]

# drive and load the ports
# The SR latch's minimum-size NAND gates drive q and qb. inv_1 stands in for
# them, and the input delay below leaves room for the difference.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.005 [concat $rise_controls $fall_controls]
set_load 0.010 $results

# time the comparator's decisions
# The comparator fires on the rising edge and decides within the specification's
# 15 ns, and the falling edge captures q. 20 ns leaves 5 ns for the clock gate
# and the SR latch.
set_input_delay -clock clk -max 20.0 $decisions
set_input_delay -clock clk -min 0.0 $decisions

# time the reset release
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# time the switch controls
# Each control must settle within 5 ns of the edge that launches it, so that a
# bit's bus switch opens well before its reference switch closes half a cycle later.
set_output_delay -clock clk -max [expr {$period - $launch_budget}] $rise_controls
set_output_delay -clock clk -min 0.0 $rise_controls
set_output_delay -clock clk -clock_fall -max [expr {$period - $launch_budget}] $fall_controls
set_output_delay -clock clk -clock_fall -min 0.0 $fall_controls

# time the result
set_output_delay -clock clk -max [expr {0.2 * $period}] $results
set_output_delay -clock clk -min 0.0 $results

# derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
