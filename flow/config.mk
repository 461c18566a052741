export DESIGN_NAME = ophfsk_logic
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ophfsk_check.sv \
                       $(PROJECT_DIR)/rtl/ophfsk_trim.sv \
                       $(PROJECT_DIR)/rtl/ophfsk_logic.sv
export SDC_FILE = $(PROJECT_DIR)/flow/ophfsk_logic.sdc

# the SDC is sourced again after the tree, and SDC_FILE is gone by then
export LOGIC_SDC = $(SDC_FILE)

# liberty corners
# The kit's -40 C views are the slower one for setup and the faster one for
# hold over the macro's -20 C to 85 C range.
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.75

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1

export NUM_CORES = 2
