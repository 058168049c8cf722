# ------------------------------------------------------------------------------
# config.mk  Stock ORFS flow settings for trim_ctrl
# ------------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# design
export DESIGN_NAME        = trim_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/trim_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export DIE_AREA           = 0 0 160 160
export CORE_AREA          = 25 25 135 135
export PLACE_DENSITY      = 0.55

# clock tree
# The kit's fanout limit of 8 binds the tree too, hence clusters of 8. The
# tree is built without non-default rules because timing repair after CTS
# stops on them (ODB-0445).
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -sink_clustering_size 8 -distance_between_buffers 100 \
                            -apply_ndr none

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Decap cells placed after detailed routing leave DRC errors, so only
# fill cells are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# run
export NUM_CORES          = 2
export OR_SEED            = 7
