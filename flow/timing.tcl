# one corner a session, so no latency of one corner leaks into the other
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef

proc arrival {min_max} {
  global path_report
  set port [get_ports {data[0]}]
  sta::with_output_to_variable path_report [list report_checks -path_delay $min_max -to $port -digits 6]
  if {![regexp {(\S+)\s+data arrival time} $path_report -> time]} {
    error "no arrival at data[0]"
  }
  return $time
}

# on-chip variation, early and late, on cells and nets
set late_before [arrival max]
set early_before [arrival min]
set derate [expr {$::env(TIMING_DERATE_PCT) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# the derate as seen on the path to data[0]
set late_pct [expr {100.0 * ([arrival max] / $late_before - 1.0)}]
set early_pct [expr {100.0 * (1.0 - [arrival min] / $early_before)}]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "figure setup_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "figure hold_slack_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts "figure derate_pct [expr {min($late_pct, $early_pct)}]"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"
puts "figure antenna_violations [check_antennas]"
