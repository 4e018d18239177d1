package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench sdo_code.tcl]
source $script

proc case {name} {
    global here
    return [file join $here cases $name]
}

# KNOWN CODES
# 21 and 10 are complements, so an inverted sdo swaps them. Both read the same
# either way round, so 22 and 1 are there to catch a reversed bit order.
test sdo-code-21 {code 21 from sdo} -body {
    sdo_code::decode [case sdo_code21.txt] 0.6
} -result 21

test sdo-code-10 {code 10 from sdo} -body {
    sdo_code::decode [case sdo_code10.txt] 0.6
} -result 10

test sdo-code-22 {code 22 is read MSB first} -body {
    sdo_code::decode [case sdo_code22.txt] 0.6
} -result 22

test sdo-code-1 {code 1 is read MSB first} -body {
    sdo_code::decode [case sdo_code1.txt] 0.6
} -result 1

test sdo-code-0 {lowest code} -body {
    sdo_code::decode [case sdo_code0.txt] 0.6
} -result 0

test sdo-code-31 {highest code} -body {
    sdo_code::decode [case sdo_code31.txt] 0.6
} -result 31

test sdo-code-single-scale {wrdata with one time column} -body {
    sdo_code::decode [case sdo_code22_single.txt] 0.6
} -result 22

# FAILURES
test sdo-no-done {no rise of done} -body {
    sdo_code::decode [case sdo_no_done.txt] 0.6
} -returnCodes error -match glob -result {done never rises*}

test sdo-short {fewer than five clock edges after done} -body {
    sdo_code::decode [case sdo_short.txt] 0.6
} -returnCodes error -match glob -result {only 3 clock edges*}

test sdo-missing {missing file} -body {
    sdo_code::decode [case sdo_absent.txt] 0.6
} -returnCodes error -match glob -result {no waveform file*}

test sdo-garbled-row {row with a column missing} -body {
    sdo_code::decode [case sdo_garbled_row.txt] 0.6
} -returnCodes error -match glob -result {*line 40: 5 columns*}

test sdo-garbled-value {word in place of a number} -body {
    sdo_code::decode [case sdo_garbled_value.txt] 0.6
} -returnCodes error -match glob -result {*line 40: '1.2V' is not a number}

# COMMAND LINE
test sdo-command {prints the code} -body {
    exec tclsh $script [case sdo_code22.txt]
} -result {code = 22}

test sdo-command-fails {prints nothing on stdout and exits non-zero} -body {
    set status [catch {exec tclsh $script [case sdo_no_done.txt] 2>/dev/null} output]
    list $status $output
} -result {1 {child process exited abnormally}}

cleanupTests
