# ------------------------------------------------------------------------
# corners.tcl: worst slack of each path group per corner
# ------------------------------------------------------------------------

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
close $channel
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "corner $corner $delay"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
