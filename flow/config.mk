# parq_tmc on sky130hd

FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = parq_tmc
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/parq_tmc.sv)
export SDC_FILE = $(FLOW_SOURCE)parq_tmc.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The die is larger than the cells need so that the stock grid places two met4
# and two met5 straps across the core.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

export OR_SEED = 1
