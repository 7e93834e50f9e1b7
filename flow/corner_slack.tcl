# SLACK BY CORNER
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach {delay check} {max setup min hold} {
    set channel [open $report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
  }
}
