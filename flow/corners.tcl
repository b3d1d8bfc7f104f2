# WORST PATHS OF EACH CORNER
set corners_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corners_report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $corners_report a]
    puts $channel "CORNER $corner $delay"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 3 >> $corners_report
  }
}
