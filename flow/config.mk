# Calibration logic on sky130hd

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(realpath $(FLOW_DIR)/..)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cinta_cal
export DESIGN_NICKNAME = cinta_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cinta_cal.sv
export SDC_FILE = $(FLOW_DIR)/cinta_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

export OR_SEED = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
