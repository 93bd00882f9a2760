# ROUTED BLOCK AT ONE CORNER
# One corner is loaded a session, as sign-off times it. Both corners take the flow's own OpenRCX
# extraction (6_final.spef), which has a single set of wire parasitics.
set results $::env(RESULTS_DIR)
set corner $::env(TIMING_CORNER)

read_db $results/6_final.odb
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# WORST SLACK
proc worst {side args} {
  set slack INF
  foreach path [find_timing_paths -path_delay $side -group_path_count 1 {*}$args] {
    set slack [expr {min($slack, [get_property $path slack])}]
  }
  return $slack
}

set setup [worst max]
set hold [worst min]
set half_setup [worst max -rise_from [get_clocks clk] -fall_to [get_clocks clk]]
set half_hold [worst min -rise_from [get_clocks clk] -fall_to [get_clocks clk]]

# REPORTS
set report $::env(REPORTS_DIR)/vband_slack_$corner.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min_max -rise_from [get_clocks clk] -fall_to [get_clocks clk] \
  -format full_clock_expanded -digits 3 >> $report
check_setup -verbose >> $report

set out [open $::env(SLACK_FILE) w]
puts $out "$setup $hold $half_setup $half_hold"
close $out
