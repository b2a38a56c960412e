# Worst slack of the routed logic at one library corner

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# report setup and hold for the bench to parse
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end
