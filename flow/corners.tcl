# The worst setup and hold path of each path group at each corner, with the final parasitics
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $report w]
close $channel
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -corner $corner -path_delay $delay -format full_clock_expanded -digits 3 >> $report
    }
}
