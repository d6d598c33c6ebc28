# DESIGN
PDK_ROOT ?= /opt/pdk
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = cal_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_logic.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/cal_logic/constraint.sdc

# The flow would scrape this from the SDC's text, where the period is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# CORNERS
# Without a list of corners the flow sizes and repairs against the typical view only.
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.45

# TIMING REPAIR
# Hold is repaired 100 ps past zero because the flow times both corners in one
# session, while the bench times them one at a time.
export HOLD_SLACK_MARGIN = 0.1
