package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench comparator.tcl]
set cases [file join [file dirname [info script]] cases]

proc case_text {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# made-up comparator: 1 above its trip point, counting its runs
proc made_up {trip x} {
    incr ::calls
    expr {$x > $trip ? 1 : 0}
}

proc search_made_up {trip} {
    set ::calls 0
    set found [trip_search [list made_up $trip] -10.5e-3 10.5e-3 7]
    format "%.1f %d" [expr {($found - $trip) * 1e6}] $::calls
}

# OFFSET REFERRED TO GAIN
test comparator-1 {1.75 mV at 3.5 mV per dB is 0.5 dB} {
    format %.6f [offset_db 1.75e-3 3.5e-3]
} 0.500000

test comparator-2 {a negative trip point gives the same size} {
    format %.6f [offset_db -0.7e-3 3.5e-3]
} 0.200000

test comparator-3 {a garbled trip point fails} -body {
    offset_db 1.2e-3x 3.5e-3
} -returnCodes error -match glob -result {bad trip point*}

test comparator-4 {a zero sensitivity fails} -body {
    offset_db 1e-3 0
} -returnCodes error -match glob -result {bad trip point*}

# TRIP SEARCH
# 7 steps over 21 mV leave 164 uV, so the answer lies within 82 uV, after 9 runs
test comparator-5 {positive trip point found in nine runs} {
    lassign [search_made_up 2.3e-3] error calls
    list [expr {abs($error) <= 82.1}] $calls
} {1 9}

test comparator-6 {negative trip point found in nine runs} {
    lassign [search_made_up -4.1e-3] error calls
    list [expr {abs($error) <= 82.1}] $calls
} {1 9}

test comparator-7 {the answer keeps its sign} {
    expr {[trip_search {made_up -4.1e-3} -10.5e-3 10.5e-3 7] < 0}
} 1

test comparator-8 {a trip point outside the range fails} -body {
    trip_search {made_up 12e-3} -10.5e-3 10.5e-3 7
} -returnCodes error -match glob -result {no trip point*}

test comparator-9 {a comparator of the wrong sense fails} -body {
    trip_search {apply {x {expr {$x < 1e-3 ? 1 : 0}}}} -10.5e-3 10.5e-3 7
} -returnCodes error -match glob -result {no trip point*}

test comparator-10 {a decision that is not 0 or 1 fails} -body {
    trip_search {apply {x {expr {$x > 0 ? 1 : "0.6"}}}} -10.5e-3 10.5e-3 7
} -returnCodes error -match glob -result {decision "0.6"*}

# DECISIONS FROM RUN LOGS
test comparator-11 {q high is a 1} {
    read_decision [case_text cmp_log_high.txt] 1.2
} 1

test comparator-12 {q low is a 0} {
    read_decision [case_text cmp_log_low.txt] 1.2
} 0

test comparator-13 {q between the rails fails} -body {
    read_decision [case_text cmp_log_undecided.txt] 1.2
} -returnCodes error -match glob -result {q undecided*}

test comparator-14 {a garbled level fails} -body {
    read_decision [case_text cmp_log_garbled.txt] 1.2
} -returnCodes error -result {no q_level in the log}

test comparator-15 {a log without a level fails} -body {
    read_decision [case_text cmp_log_missing.txt] 1.2
} -returnCodes error -result {no q_level in the log}

# GAIN AND RESOLVE TIME
test comparator-16 {gain from the two end runs} {
    format %.3f [gain_between -10.5e-3 -0.3557210 10.5e-3 -0.2746539]
} 3.860

test comparator-17 {no input step fails} -body {
    gain_between 1e-3 0.1 1e-3 0.2
} -returnCodes error -result {no input step for a gain}

test comparator-18 {slowest resolve time, rising order} {
    slowest {0.41 0.52 0.97}
} 0.97

test comparator-19 {slowest resolve time, falling order} {
    slowest {0.97 0.52 0.41}
} 0.97

test comparator-20 {no resolve times fail} -body {
    slowest {}
} -returnCodes error -result {no resolve times}

test comparator-21 {a garbled resolve time fails} -body {
    slowest {0.41 nan}
} -returnCodes error -match glob -result {bad resolve time*}

test comparator-sensitivity-1 {each corner takes its own sensitivity} {
    set table {typ 3.7e-3 slow_hot 2.5e-3}
    list [corner_sensitivity $table slow_hot] [corner_sensitivity $table typ]
} {2.5e-3 3.7e-3}

test comparator-sensitivity-2 {a corner with no sensitivity fails} -body {
    corner_sensitivity {typ 3.7e-3} fast_cold
} -returnCodes error -match glob -result {*no detector sensitivity*}

cleanupTests
