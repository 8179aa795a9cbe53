set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  foreach min_max {max min} {
    puts $report "worst slack $min_max [format %.4f [sta::worst_slack -corner $corner -$min_max]]"
  }
}
close $report
