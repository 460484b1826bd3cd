# ORFS configuration of cal_fsm on sky130hd, at 200 MHz with slow and fast Liberty
VQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(VQ_ROOT)/rtl/cal_fsm.sv $(VQ_ROOT)/rtl/cal_search.sv
export SDC_FILE = $(VQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# A core margin of 4 um keeps the edge pins on met3 clear of the grid's via stacks beside the
# last met4 stripe, which the router could not separate with the stock 1 um margin.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
