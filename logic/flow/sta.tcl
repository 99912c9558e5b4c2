# ==============================================================================
#  sta.tcl   routed trim search at one Liberty corner
# ==============================================================================

# One corner a session, because a session with both corners loaded mixes
# their clock latencies.

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ---- Extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# ---- Reports
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -unconstrained -path_delay max -format end
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
