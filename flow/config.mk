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
# Repair works on the worst 5 % of failing endpoints, which bounds its time
# where a path is beyond what sizing can mend.
export SKIP_LAST_GASP     = 1
export TNS_END_PERCENT    = 5

# Routing
# Signals and clocks are routed on M2 and M3 alone, with the pins on them,
# because the kit's deck holds M4 and M5 to tip-to-tip and parallel-run rules
# that the router does not know (flow notes, section 6).
export MIN_CLK_ROUTING_LAYER = M2
export MAX_ROUTING_LAYER     = M3
export IO_PLACER_H           = M2
export IO_PLACER_V           = M3

# Cells
# The router's pin access on the x1 AND3, OR3, OAI21 and AOI21 leaves M1
# spacing markers in the kit's deck. The platform sets this list after the
# design's settings are read, so the design's list is an override.
override DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
                          AND3x1_ASAP7* OR3x1_ASAP7* OAI21x1_ASAP7* AOI21x1_ASAP7*
export DONT_USE_CELLS
