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
