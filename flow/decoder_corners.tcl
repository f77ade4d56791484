# =============================================================================================
# decoder_corners.tcl: final setup and hold paths at each corner
# =============================================================================================

# The stock final report holds the worst path over both corners. This one holds each
# corner's worst setup and hold path, on the same extracted parasitics.
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "\n==== corner $corner path_delay $delay"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $report
  }
}
