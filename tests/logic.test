package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench logic.tcl]

proc case {name} {
    global here
    return [file join $here cases $name]
}

# KNOWN COUNTS
test logic-count {failures beside other figures} -body {
    log_count [case logic_log_counts.txt] failures
} -result 3

test logic-count-other {reset_unknowns from the same log} -body {
    log_count [case logic_log_counts.txt] reset_unknowns
} -result 7

test logic-count-last {a count printed twice gives the last} -body {
    log_count [case logic_log_twice.txt] failures
} -result 5

# FAILURES
test logic-count-missing {missing log} -body {
    log_count [case logic_log_absent.txt] failures
} -returnCodes error -match glob -result {no log*}

test logic-count-none {log without its count} -body {
    log_count [case logic_log_no_count.txt] failures
} -returnCodes error -match glob -result {*prints no failures}

test logic-count-garbled {count that is not a number} -body {
    log_count [case logic_log_garbled.txt] failures
} -returnCodes error -match glob -result {*prints failures = 3x, not a count}

test logic-count-negative {negative count} -body {
    log_count [case logic_log_negative.txt] failures
} -returnCodes error -match glob -result {*prints failures = -1, not a count}

cleanupTests
