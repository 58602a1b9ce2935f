# One Liberty only, so no latency or slew of the other corner enters
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(REATICK_SDC)
set_propagated_clock [all_clocks]

# The SDC's loads come after the first SPEF, so it is read again.
read_spef $::env(RESULTS)/6_final.spef

check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -max -digits 3
report_tns -min -digits 3
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
