# Test controller on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = test_controller
export DESIGN_NICKNAME = test_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/test_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/test_controller.sdc

# Share the machine
export NUM_CORES = 2

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Repair at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Repair timing after the tree from the SDC read again, so the ports count
# from the built tree's latency. The flow has unset SDC_FILE by then, so the
# path travels under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export CONTROLLER_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
