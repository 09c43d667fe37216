# ============================================================================
# post_cts.tcl              Timing repair after the clock tree
# ============================================================================
# SDC_FILE is unset at this step, so the constraints come in as FILCA_SDC.
set ::clock_tree_built 1
source $::env(FILCA_SDC)
repair_timing_helper
detailed_placement
