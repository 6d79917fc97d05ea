# =============================================================================
# config.mk -- stock OpenROAD flow settings of the decoder
# =============================================================================

# Paths count from this file, because the flow is run from the run folder.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = gilt_decoder
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/gilt_decoder.sv
export SDC_FILE           = $(FLOW_DIR)/gilt_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The slow corner is ss at 1.60 V and -40 C, because at this supply the cold
# cells are slower than the hot ones (about 0.9 ns less setup slack than
# ss at 100 C on this netlist). The fast corner is ff at 1.95 V and -40 C.

LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# -----------------------------------------------------------------------------
# Floorplan and run
# -----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export NUM_CORES          = 2
