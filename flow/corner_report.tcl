# ------------------------------------------------------------------------------
# corner_report.tcl  worst slack of each corner after extraction
# ------------------------------------------------------------------------------
set corner_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_file w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $corner_file a]
    puts $stream "corner $corner $delay"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_file
  }
}
