# =============================================================================
#  corner_slack.tcl      setup and hold paths of each corner
# =============================================================================
# Sourced by the flow after its final report. The stock report gives one worst
# path over both corners, so each corner gets its own ruled sections here.

set report [file join $::env(REPORTS_DIR) 6_finish.rpt]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "\n=========================================================================="
    puts $stream "finish $corner report_checks -path_delay $delay"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format full >> $report
  }
}
