# ============================================================================
# signoff_timing.tcl        OpenSTA of the routed decoder, one corner
# ============================================================================
# One corner is loaded per run, so clock latency never mixes corners.
read_liberty $::env(FILCA_LIBERTY)
read_verilog $::env(FILCA_RESULTS)/6_final.v
link_design filca_decoder
read_spef $::env(FILCA_RESULTS)/6_final.spef
read_sdc $::env(FILCA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
sta::set_recovery_removal_checks_enabled 1

# Paths
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
check_setup -verbose

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
