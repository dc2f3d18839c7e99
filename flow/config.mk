# sinc2 decimator on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sinc2
export DESIGN_NICKNAME = sinc2
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sinc2.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair at both corners
# The sign-off corners of sky130hd bracket the converter's 1.62 to 1.98 V and -40 to 85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair timing after the tree with the SDC read again
# SDC_FILE is unset by then, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SORBIT_SDC = $(SDC_FILE)

export NUM_CORES := $(shell cores=$$(nproc); echo $$(( cores < 2 ? cores : 2 )))
