package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench noise.tcl]
set cases [file join [file dirname [info script]] cases]

test noise-1 {twice the source noise power is 3 dB} {
    format %.2f [noise_figure_db [file join $cases noise_3db.txt] 20e9 27]
} 3.01

test noise-2 {the row at the asked frequency is used} {
    format %.2f [noise_figure_db [file join $cases noise_3db.txt] 10e9 27]
} 12.55

test noise-3 {a frequency not in the table fails} -body {
    noise_figure_db [file join $cases noise_3db.txt] 30e9 27
} -returnCodes error -match glob -result {*no row at 30e9 Hz}

test noise-4 {a table of another kind fails} -body {
    noise_figure_db [file join $cases tone_10g.txt] 20e9 27
} -returnCodes error -match glob -result {no column frequency*}

cleanupTests
