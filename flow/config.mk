# Pranull calibration logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pranull_cal
export DESIGN_NICKNAME = pranull_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/pranull_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The stock flow drops SDC_FILE before CTS, so the post-tree hook reads it under this name.
export PRANULL_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Give ABC the real period in ps rather than the value it scrapes from the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Size the floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Time and repair at two corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Repair timing after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Pad tie cells before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_ties.tcl
