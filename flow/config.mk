# ----------------------------------------------------------------------------
# config.mk  Halm logic on the stock ASAP7 flow
# ----------------------------------------------------------------------------
HALM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM           = asap7
export DESIGN_NAME        = halm_logic
export DESIGN_NICKNAME    = halm_logic

# ----------------------------------------------------------------------------
# sources
# ----------------------------------------------------------------------------
export VERILOG_FILES      = $(sort $(wildcard $(HALM_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HALM_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------
# The platform defaults to its fast Liberty, so synthesis is pointed at the
# slow one. Repair then sees both corners.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# repair (ps)
# ----------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0
