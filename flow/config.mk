# ==============================================================================
# config.mk    ORFS design settings of the logic on ASAP7
# ==============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM           = asap7
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)rx_logic.sdc

# Corners
# Synthesis maps on the slow corner, and every repair step sees both.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# Floorplan
export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# Run time
# Repair works on the worst 5 % of failing endpoints, because sizing cannot
# close ring_trim's secant operand path at the slow corner.
export SKIP_LAST_GASP     = 1
export TNS_END_PERCENT    = 5
