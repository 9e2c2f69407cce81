# topal_seq on sky130hd

TOPAL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TOPAL_ROOT := $(abspath $(TOPAL_FLOW_DIR)/..)
TOPAL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = topal_seq
export DESIGN_NICKNAME = topal_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(TOPAL_ROOT)/rtl/topal_seq.sv
export SDC_FILE = $(TOPAL_FLOW_DIR)/topal_seq.sdc

# The stock CTS step unsets SDC_FILE, so post_cts.tcl reads the path from here.
export TOPAL_SDC = $(TOPAL_FLOW_DIR)/topal_seq.sdc

# The kit has no Liberty at the ends of the supply range, so the slow corner
# sits at 1.60 V and 100 C and the fast one at 1.95 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TOPAL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TOPAL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 6 6 54 54
export PLACE_DENSITY = 0.5

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TOPAL_FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(TOPAL_FLOW_DIR)/corner_slack.tcl
