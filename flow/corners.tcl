# worst setup and hold slack at each corner, beside the flow's own reports
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $delay]
    puts $report "corner $corner $delay [sta::format_time $slack 4]"
  }
}
close $report
