# ============================================================================
# config.mk: stock flow settings of the stage code on sky130hd
# ============================================================================

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
STAGE_ROOT  := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = stage_code
export DESIGN_NICKNAME    = stage_code
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(STAGE_ROOT)/rtl/stage_code.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The stage's supply runs from 1.62 V to 1.98 V, so the nearest Liberty
# views are 1.60 V at 100 C and 1.95 V at -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

# The block holds a handful of cells. The core is sized for the power grid,
# whose met4 and met5 straps lie 27 um apart.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 10.12 10.88 49.68 48.96
export PLACE_DENSITY      = 0.30
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export OR_SEED   = 1
export NUM_CORES = 2
