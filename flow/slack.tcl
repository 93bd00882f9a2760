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

# HALF-CYCLE PATHS
# Rising-edge flops feed the window latches, which open on the falling edge and close on the
# rising one. Setup is taken against the opening edge, before any time is borrowed.
set latch_data [all_registers -level_sensitive -data_pins]
if {[llength $latch_data] == 0} {
  puts "no latch in the routed block"
  exit 1
}
set half_setup [worst max -to $latch_data]
set half_hold [worst min -to $latch_data]

# UNCONSTRAINED ENDPOINTS
# A data pin tied to a constant (the first stage of the reset synchroniser) has no path to time.
proc tied {pin} {
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq ""} {
    return 0
  }
  set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
  if {[llength $drivers] == 0} {
    return 0
  }
  foreach driver $drivers {
    if {![string match "*tie*" [get_property [get_cells -of_objects $driver] ref_name]]} {
      return 0
    }
  }
  return 1
}

set unconstrained 0
foreach pin [concat [all_registers -data_pins] [all_outputs]] {
  if {[llength [find_timing_paths -path_delay max -to $pin]] > 0} {
    continue
  }
  if {[tied $pin]} {
    puts "tied to a constant: [get_full_name $pin]"
  } else {
    puts "unconstrained: [get_full_name $pin]"
    incr unconstrained
  }
}

# REPORTS
set report $::env(REPORTS_DIR)/vband_slack_$corner.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min_max -to $latch_data -format full_clock_expanded -digits 3 >> $report
check_setup -verbose >> $report

set out [open $::env(SLACK_FILE) w]
puts $out "$setup $hold $half_setup $half_hold $unconstrained"
close $out
