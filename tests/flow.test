package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench flow_reports.tcl]
set cases [file join [file dirname [info script]] cases]
proc case {name} {
    file join $::cases $name
}

# TIMING
test flow-1 {worst setup over both corners, slow corner first} {
    worst_slack [corner_slacks [case flow_corners_slow_first.rpt]] max {slow fast}
} 0.412

test flow-2 {worst hold over both corners, slow corner first} {
    worst_slack [corner_slacks [case flow_corners_slow_first.rpt]] min {slow fast}
} 0.047

test flow-3 {the same worsts with the fast corner first} {
    set slacks [corner_slacks [case flow_corners_fast_first.rpt]]
    list [worst_slack $slacks max {slow fast}] [worst_slack $slacks min {slow fast}]
} {0.412 0.047}

test flow-4 {one corner alone} {
    set slacks [corner_slacks [case flow_corners_slow_first.rpt]]
    list [worst_slack $slacks max fast] [worst_slack $slacks min slow]
} {0.873 0.318}

test flow-5 {a violated hold path keeps its sign} {
    worst_slack [corner_slacks [case flow_corners_violated.rpt]] min {slow fast}
} -0.125

test flow-6 {a corner without paths fails} -body {
    worst_slack [corner_slacks [case flow_corners_no_fast.rpt]] max {slow fast}
} -returnCodes error -result {no max path at corner fast}

test flow-7 {a garbled slack fails} -body {
    corner_slacks [case flow_corners_garbled.rpt]
} -returnCodes error -match glob -result {slack in * is not a number: 0.8x3}

test flow-8 {a report without paths fails} -body {
    corner_slacks [case flow_finish_clean.rpt]
} -returnCodes error -match glob -result {* holds no path}

# ROUTING
test flow-9 {routing violations listed and counted alike} {
    route_drc_count [case flow_drc_three.rpt] [case flow_route_three.log]
} 3

test flow-10 {an empty routing report after a clean route} {
    route_drc_count [case flow_drc_clean.rpt] [case flow_route_clean.log]
} 0

test flow-11 {a report that disagrees with the router's count fails} -body {
    route_drc_count [case flow_drc_three.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {* lists 3 violations where * counts 0}

test flow-12 {a garbled routing report fails} -body {
    route_drc_count [case flow_drc_garbled.rpt] [case flow_route_three.log]
} -returnCodes error -match glob -result {unexpected line in *: routing stopped here}

test flow-13 {antenna nets from the last check} {
    antenna_count [case flow_route_three.log]
} 2

test flow-14 {a log without an antenna check fails} -body {
    antenna_count [case flow_route_no_antenna.log]
} -returnCodes error -match glob -result {* gives no antenna count}

# ELECTRICAL
test flow-15 {slew, capacitance and fanout counts} {
    electrical_counts [case flow_finish_violations.rpt]
} {slew 2 capacitance 4 fanout 1}

test flow-16 {a garbled count fails} -body {
    electrical_counts [case flow_finish_garbled.rpt]
} -returnCodes error -match glob -result {max cap violation count in * is not a count: many}

# FIGURES
test flow-17 {every kind of violation adds up} {
    flow_figures [case flow_drc_three.rpt] [case flow_route_three.log] \
        [case flow_finish_violations.rpt] [case flow_corners_fast_first.rpt] {slow fast}
} {violations 12 setup_slack_ns 0.412 hold_slack_ns 0.047}

test flow-18 {a clean layout} {
    dict get [flow_figures [case flow_drc_clean.rpt] [case flow_route_clean.log] \
        [case flow_finish_clean.rpt] [case flow_corners_violated.rpt] {slow fast}] violations
} 0

test flow-19 {a missing report fails} -body {
    flow_figures [case flow_drc_clean.rpt] [case flow_route_clean.log] \
        [case flow_finish_absent.rpt] [case flow_corners_slow_first.rpt] {slow fast}
} -returnCodes error -match glob -result {no report *flow_finish_absent.rpt}

cleanupTests
