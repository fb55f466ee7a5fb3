# whelo_cal through the stock flow on sky130hd
FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME = whelo_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/whelo_cal.sv)
export SDC_FILE = $(FLOW_DIR)whelo_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC made the DIV counter's carry chain about 60% slower at the slow corner
export SYNTH_ARGS = -noabc

# slow and fast libraries bounding 1.62 to 1.98 V and 0 to 70 C
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1

export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)padding.tcl

# timing is repaired after the tree in post_cts.tcl, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export WHELO_SDC = $(SDC_FILE)
