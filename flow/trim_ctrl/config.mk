# ---------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the trim logic
# ---------------------------------------------------------------------------

TRIM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
TRIM_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = trim_ctrl
export DESIGN_NICKNAME    = trim_ctrl
export PLATFORM           = sky130hd

# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

export VERILOG_FILES      = $(TRIM_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE           = $(TRIM_ROOT)/flow/trim_ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Timing corners
# ---------------------------------------------------------------------------

# The slow view is the kit's 1.60 V one. The fast view stops at 1.95 V, under
# VIN's 1.98 V, so fast-corner slack is an estimate from that view.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(TRIM_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(TRIM_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

# 52 cells after synthesis, so the die is set by hand, not from a utilisation.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.28 54.4
export PLACE_DENSITY      = 0.5
export TNS_END_PERCENT    = 100
