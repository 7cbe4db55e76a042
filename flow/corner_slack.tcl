# Routed timing at each corner

set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]

# Record the worst slack of each corner
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $report [format "%s setup_slack_ns %.4f" $corner $setup]
  puts $report [format "%s hold_slack_ns %.4f" $corner $hold]
}

# Count the unrouted nets
# Counted as dbBlock::designIsRouted does: a signal net with two or more pins and no wire.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"

close $report

# Find an enable that a tie cell holds
proc tied {pin} {
  foreach driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"] {
    if { [string match sky130_fd_sc_hd__conb_* [get_property [get_cells -of_objects $driver] ref_name]] } {
      return 1
    }
  }
  return 0
}

# Check each clock gate's enable at each corner
# A tied enable has no timing to check and is listed as tied. An enable with neither a path nor a
# tie cell writes no line, which the reader takes as a failure.
set report [open $::env(REPORTS_DIR)/6_finish_clock_gate.rpt w]
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
set enables {}
if { [llength $gates] > 0 } {
  set enables [get_pins -of_objects $gates -filter "name == GATE"]
}
foreach enable $enables {
  set name [get_full_name $enable]
  if { [tied $enable] } {
    puts $report "tied $name"
    continue
  }
  foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
      set paths [find_timing_paths -to $enable -path_delay $delay -corner $corner]
      if { [llength $paths] > 0 } {
        puts $report [format "%s %s %s %.4f" $corner $check $name [get_property [lindex $paths 0] slack]]
      }
    }
  }
}
close $report
