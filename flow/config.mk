# test_ctrl through the stock ORFS flow on sky130hd
ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT is not set)
endif

FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(realpath $(FLOW_DIR)/..)
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = test_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/test_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/test_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the SDC's period as picoseconds, which would ask abc for 100 ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# run
export OR_SEED = 7
export NUM_CORES = 2
