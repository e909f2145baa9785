# Worst slack of each path group, one corner at a time
set report [file join $::env(REPORTS_DIR) corner_slack.rpt]
file delete -force $report
foreach corner {slow fast} {
  foreach check {max min} {
    set label [open $report a]
    puts $label "corner $corner $check"
    close $label
    report_checks -path_delay $check -scenes $corner -format slack_only -digits 4 >> $report
  }
}
