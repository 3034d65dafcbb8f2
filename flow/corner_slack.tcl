set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach path {max min} {
    set channel [open $report a]
    puts $channel "corner $corner $path"
    close $channel
    report_checks -path_delay $path -scenes $corner -format slack_only -digits 4 >> $report
  }
}
