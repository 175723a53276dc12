# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the search logic
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = esstilt_logic
export DESIGN_NICKNAME    = esstilt_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/esstilt_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Timing corners
# At 1.60 V and 1.95 V the cells sit near their temperature inversion, so no
# single temperature is slowest or fastest on every arc. The -40 C views are
# the slower ss and the faster ff on most arcs and on the registers' clock to
# output, and the 100 C ss view is timed and repaired beside them for the
# arcs that slow down with heat. Both supplies lie outside 1.71 V to 1.89 V.
export CORNERS            = slow slow_hot fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair margin at every corner
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
