# ==========================================================================
# config.mk   ORFS settings of bb_ready on sky130hd
# ==========================================================================

# BOLTBIAS_ROOT is set by flow/run.tcl
export DESIGN_NAME        = bb_ready
export DESIGN_NICKNAME    = bb_ready
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(BOLTBIAS_ROOT)/rtl/bb_ready.sv
export SDC_FILE           = $(BOLTBIAS_ROOT)/flow/bb_ready.sdc
export SYNTH_HDL_FRONTEND = slang

# --------------------------------------------------------------------------
# corners
# --------------------------------------------------------------------------

# Slow at 1.60 V and 100 C and fast at 1.95 V and -40 C are the library
# views nearest the 1.62 to 1.98 V and -40 to 125 C range.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# --------------------------------------------------------------------------
# floorplan
# --------------------------------------------------------------------------

# About 20 flops. The core must still hold one met4 and one met5 strap of
# the stock grid (27 um pitch).
export CORE_UTILIZATION   = 20
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.5
