# ----------------------------------------------------------------------------
# config.mk: KLOVAN sequencer settings for the stock flow
# ----------------------------------------------------------------------------

KLOVAN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME        = klovan_bist
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(KLOVAN_ROOT)/rtl/klovan_bist.sv
export SDC_FILE           = $(KLOVAN_ROOT)/flow/klovan_bist.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Both corners are repaired, setup at slow and hold at fast.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The power ring needs a core of 100 um or more, 20 um inside the die. The
# core snaps to 104.64 by 102.06 um.
export DIE_AREA           = 0 0 145 145
export CORE_AREA          = 20 20 125 125

# ----------------------------------------------------------------------------
# Clock tree and routing
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

export MAKE_TRACKS        = $(KLOVAN_ROOT)/flow/tracks.tcl

# plain fillers, no decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED            = 1
export NUM_CORES          = 1
