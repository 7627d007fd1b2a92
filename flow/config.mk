# rimsar SAR logic on sky130hd

export PROJECT_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = rimsar_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/rimsar_sar.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners of the logic rail, 1.62 to 1.98 V
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40

# clock tree
# Build the tree from clkbuf_4. The default clkbuf_16 costs about 12 uW more
# at 16 MHz for 56 registers, with no timing to gain.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export NUM_CORES ?= 2
