package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench tone.tcl]
set cases [file join [file dirname [info script]] cases]
set data [read_table [file join $cases tone_10g.txt]]
set time [column $data time]

test tone-1 {amplitude of a 10 GHz tone beside DC and a harmonic} {
    format %.2f [expr {1000 * [tone_amplitude $time [column $data v(out)] 10e9 0.5e-9 1.5e-9]}]
} 25.00

test tone-2 {gain between two columns in dB} {
    set out [tone_amplitude $time [column $data v(out)] 10e9 0.5e-9 1.5e-9]
    set in [tone_amplitude $time [column $data v(in)] 10e9 0.5e-9 1.5e-9]
    format %.2f [db20 [expr {$out / $in}]]
} 7.96

test tone-3 {the harmonic alone} {
    format %.2f [expr {1000 * [tone_amplitude $time [column $data v(out)] 20e9 0.5e-9 1.5e-9]}]
} 5.00

test tone-4 {mean over whole periods is the DC level} {
    format %.4f [mean_value $time [column $data v(out)] 0.5e-9 1.5e-9]
} 0.3000

test tone-5 {a window outside the table fails} -body {
    tone_amplitude $time [column $data v(out)] 10e9 1.5e-9 2.5e-9
} -returnCodes error -match glob -result {*outside the table*}

test tone-6 {a garbled line fails} -body {
    read_table [file join $cases tone_garbled.txt]
} -returnCodes error -match glob -result {*not a number: abc*}

test tone-7 {a missing file fails} -body {
    read_table [file join $cases absent.txt]
} -returnCodes error -match glob -result {*couldn't open*}

test tone-8 {a missing column fails} -body {
    column $data v(rfout)
} -returnCodes error -match glob -result {no column v(rfout)*}

test tone-9 {no decibel value for zero} -body {
    db20 0
} -returnCodes error -match glob -result {*no decibel value*}

cleanupTests
