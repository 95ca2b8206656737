# ----------------------------------------------------------------------------
# config.mk  combiner design configuration for the stock flow
# ----------------------------------------------------------------------------

NYALA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME       = nyala_combiner
export DESIGN_NICKNAME   = nyala_combiner
export PLATFORM          = ihp-sg13g2

export VERILOG_FILES     = $(NYALA_ROOT)/rtl/nyala_combiner.sv
export SDC_FILE          = $(NYALA_ROOT)/flow/constraint.sdc

# slow and fast corners, each repaired by the flow
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# The TopMetal straps need 13.6 um of offset and 40 um of strap pairs, so
# the core is drawn far larger than a dozen cells need.
export DIE_AREA          = 0 0 100 100
export CORE_AREA         = 20 20 80 80
export PLACE_DENSITY     = 0.60

# Liberty's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

export USE_FILL          = 1
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(NYALA_ROOT)/flow/corner_slack.tcl
