FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = pll_ctrl
export PLATFORM    = sky130hd

export WORK_HOME ?= $(PROJECT_DIR)/build/flow

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/pll_ctrl*.sv))
export SDC_FILE      = $(FLOW_DIR)/pll_ctrl.sdc

# repair at both ends of the kit's range, not at the platform's typical library
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

export OR_SEED = 7
export NUM_CORES ?= 2
