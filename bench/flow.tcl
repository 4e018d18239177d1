#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench flow_reports.tcl]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}

# FLOW
if {[catch {exec tclsh [file join $root flow run.tcl] $work >@stderr 2>@stderr}]} {
    puts stderr "the flow for kobra_ctrl did not finish"
    exit 1
}

# REPORTS
set reports [file join $work reports ihp-sg13g2 kobra_ctrl base]
set route_log [file join $work logs ihp-sg13g2 kobra_ctrl base 5_2_route.log]
set corners {slow fast}

if {[catch {
    set figures [flow_figures [file join $reports 5_route_drc.rpt] $route_log \
        [file join $reports 6_finish.rpt] [file join $reports 6_corners.rpt] $corners]
    set slacks [corner_slacks [file join $reports 6_corners.rpt]]
} message]} {
    puts stderr "the flow's reports can't be read: $message"
    exit 1
}

foreach corner $corners {
    puts stderr [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner \
        [worst_slack $slacks max $corner] [worst_slack $slacks min $corner]]
}
puts "violations = [dict get $figures violations]"
puts [format "setup_slack_ns = %.3f" [dict get $figures setup_slack_ns]]
puts [format "hold_slack_ns = %.3f" [dict get $figures hold_slack_ns]]
