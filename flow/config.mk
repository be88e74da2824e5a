PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tag_logic
export DESIGN_NICKNAME = revtag_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/,fm0_encoder.sv rx_sync.sv pie_decoder.sv tag_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# TIMING CORNERS
# The logic runs on vreg (1.35 to 1.45 V), so both corners are taken at the rail's own ends.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
