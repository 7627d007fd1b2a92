# rimsar SAR synthesis
yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# read the cells and the design
read_liberty -lib $liberty
read_slang $root/rtl/rimsar_sar.sv
synth -top rimsar_sar -flatten

# map flip-flops and logic
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# tie constants and separate port aliases
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# check and write
check -assert -noinit
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $root/build/rimsar_sar.v
write_json $root/build/rimsar_sar.json
