package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench selftest.tcl]
set cases [file join [file dirname [info script]] cases]

proc figures {name} {
    lmap {key value} [selftest_figures [file join $::cases $name] 0.6] {format "%s %.3f" $key $value}
}

test selftest-1 {code 21 reads 14.75 dB against an S21 of 15 dB} {
    figures selftest_high
} {{code 21.000} {s21_5g_db 15.000} {match_5g_db -0.915} {code_error_db 0.250}}

test selftest-2 {the error is the same size when the code reads high} {
    figures selftest_low
} {{code 21.000} {s21_5g_db 13.000} {match_5g_db 0.434} {code_error_db 1.750}}

test selftest-3 {both ends of the code range} {
    list [code_gain_db 0] [code_gain_db 31]
} {4.25 19.75}

test selftest-4 {a code outside five bits fails} -body {
    code_gain_db 32
} -returnCodes error -result {code 32 is not a 5-bit code}

test selftest-5 {a garbled S-parameter row fails} -body {
    tone_sparameters [file join $::cases selftest_garbled_sp.txt]
} -returnCodes error -match glob -result {*not a number: nan3}

test selftest-6 {a folder without tables fails} -body {
    selftest_figures [file join $::cases absent] 0.6
} -returnCodes error -match glob -result {*couldn't open*}

cleanupTests
