# Timing at one corner

# Read the routed layout at one corner's Liberty
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(CONSTRAINTS)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# Report the worst paths of each group
puts "corner $::env(CORNER_NAME)"
report_checks -path_delay max -group_path_count 3 -format end -digits 4
report_checks -path_delay min -group_path_count 3 -format end -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose
