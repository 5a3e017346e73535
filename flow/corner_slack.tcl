# worst paths of each path group at each corner, on the extracted parasitics
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  set channel [open $report a]
  puts $channel "corner $corner"
  close $channel
  report_checks -path_delay max -scenes $corner -format end -digits 3 -no_line_splits >> $report
  report_checks -path_delay min -scenes $corner -format end -digits 3 -no_line_splits >> $report
}
