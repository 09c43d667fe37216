# ============================================================================
# config.mk                 ORFS design settings for the decoder
# ============================================================================
# The bench copies this folder and the RTL to a run-time folder, so every
# input is named relative to this file.
FILCA_FLOW_INPUTS := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME        = filca_decoder
export DESIGN_NICKNAME    = filca_decoder
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FILCA_FLOW_INPUTS)filca_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FILCA_FLOW_INPUTS)filca_decoder.sdc
export FILCA_SDC          = $(FILCA_FLOW_INPUTS)filca_decoder.sdc

# Threads
# The design is small, and CI runs the ngspice benches beside it.
export NUM_CORES          = 2

# Floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# Corners
# Slow at 1.40 V and fast at 1.95 V, -40 C, enclose the specification's
# 1.5 to 1.95 V and -20 to 85 C.
FILCA_LIBERTY             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(FILCA_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES     = $(FILCA_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Timing repair after the clock tree
# The stock step repairs before the tree is timed with both corners, so it is
# skipped and redone in the hook with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FILCA_FLOW_INPUTS)post_cts.tcl
