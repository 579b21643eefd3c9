# 5 % derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1

# paths for reading
set paths $::env(REPORTS_DIR)/6_ctrl_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 3 \
      -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $paths
  }
}

# endpoints without a check
# A pin tied to a constant, such as the synchroniser's first D, has none and
# is left out.
proc tied {pin} {
  foreach driver [get_pins -quiet -of_objects [get_nets -of_objects $pin] \
                    -filter "direction == output"] {
    if {[string match *tie* [get_property [get_cells -of_objects $driver] ref_name]]} {
      return 1
    }
  }
  return 0
}

set untimed {}
set endpoints [concat [get_pins [all_registers -data_pins]] \
                 [get_pins [all_registers -async_pins]] [all_outputs]]
foreach endpoint $endpoints {
  foreach property {slack_max slack_min} {
    set value [get_property $endpoint $property]
    if {![string is double -strict $value] || abs($value) > 1e6} {
      if {[get_ports -quiet [get_full_name $endpoint]] ne "" || ![tied $endpoint]} {
        lappend untimed "[get_full_name $endpoint] $property $value"
      }
    }
  }
}

set slack [open $::env(REPORTS_DIR)/6_ctrl_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $slack "$corner setup [sta::worst_slack -max -corner $corner]"
  puts $slack "$corner hold [sta::worst_slack -min -corner $corner]"
}
puts $slack "endpoints [llength $endpoints]"
puts $slack "untimed [llength $untimed]"
foreach line $untimed {
  puts $slack "untimed_endpoint $line"
}
close $slack
