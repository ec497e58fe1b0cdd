# One corner a session, so that the generated cmp_clk takes its latency from
# the same corner as the data it meets.
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

# CHECKS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# COMPARATOR CLOCK GATE
set gate_enable [get_pins -of_objects [get_nets gate_en] -filter "direction == input"]
report_checks -to $gate_enable -path_delay max -format full_clock_expanded
report_checks -to $gate_enable -path_delay min -format full_clock_expanded

# WORST SLACK
puts "slack setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "slack hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "slack gate_setup [format %.4f [get_property $gate_enable slack_max]]"
puts "slack gate_hold [format %.4f [get_property $gate_enable slack_min]]"
