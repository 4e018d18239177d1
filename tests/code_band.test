package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench code_band.tcl]
source $script

proc case {name} {
    global here
    return [file join $here cases $name]
}

proc rounded {figures} {
    set result {}
    dict for {name value} $figures {
        if {$value ne "none"} {
            set value [format %.3f $value]
        }
        lappend result $name $value
    }
    return $result
}

# KNOWN ANSWERS
# Edges at 4.1 + 0.5 n dB read as 4.25 + 0.5 n, so the errors run from 0.25 to 0.65 dB
test code-band-clean {a plain staircase stays in its band} -body {
    rounded [code_band::summary [case codes_clean.csv]]
} -result {centre_error_db 0.450 leave_band_db none worst_graded_error_db 0.650 worst_error_db 0.650}

test code-band-stall {the code stops at 3, and the band is left one step past the stretch} -body {
    rounded [code_band::summary [case codes_stall.csv] 5.4 6.0]
} -result {centre_error_db 0.450 leave_band_db 5.700 worst_graded_error_db 0.650 worst_error_db -0.750}

# WORST, BOTH ORDERS
test code-band-worst-last {the largest error is the last point, below zero} -body {
    dict get [code_band::summary [case codes_stall.csv] 5.4] worst_error_db
} -result -0.75

test code-band-worst-first {the largest error is the first point, above zero} -body {
    dict get [code_band::summary [case codes_floor.csv]] worst_error_db
} -result 1.25

# FAILURES
test code-band-missing {missing file} -body {
    code_band::summary [case codes_absent.csv]
} -returnCodes error -match glob -result {no codes file*}

test code-band-garbled {word in place of a number} -body {
    code_band::summary [case codes_garbled.csv]
} -returnCodes error -match glob -result {*line 9: '5.2S' is not a number}

test code-band-short-row {row with a field missing} -body {
    code_band::summary [case codes_short_row.csv]
} -returnCodes error -match glob -result {*line 11: 4 fields, not 5}

test code-band-swapped {gain and error columns swapped} -body {
    code_band::summary [case codes_swapped.csv]
} -returnCodes error -match glob -result {*line 6: gain or error does not follow*}

test code-band-corners {two corners in one table} -body {
    code_band::summary [case codes_two_corners.csv]
} -returnCodes error -match glob -result {*line 7: corner slow_hot after typ}

test code-band-falling {S21 out of order} -body {
    code_band::summary [case codes_falling.csv]
} -returnCodes error -match glob -result {*line 13: S21 does not rise}

test code-band-empty {header and no points} -body {
    code_band::summary [case codes_header_only.csv]
} -returnCodes error -match glob -result {*fewer than two points}

test code-band-no-centre {no point below the centre range's top} -body {
    code_band::summary [case codes_clean.csv] 3.0
} -returnCodes error -match glob -result {*no point at or below 3.0 dB}

# COMMAND LINE
test code-band-command {prints the figures} -body {
    exec tclsh $script [case codes_stall.csv] 5.4 6.0
} -result "centre_error_db = 0.450\nleave_band_db = 5.70\nworst_graded_error_db = 0.650\nworst_error_db = -0.750"

test code-band-command-fails {prints nothing on stdout and exits non-zero} -body {
    set status [catch {exec tclsh $script [case codes_garbled.csv] 2>/dev/null} output]
    list $status $output
} -result {1 {child process exited abnormally}}

cleanupTests
