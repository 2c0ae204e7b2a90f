# Ardenz control final timing at one corner

set results $::env(FLOW_RESULTS)

# Load the routed layout and its parasitics
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"

# Count antenna violations
puts "antenna_violations = [check_antennas]"
