package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench sparam.tcl]
source $script

# -result {expected tolerance}
customMatch within {apply {{wanted actual} {
    lassign $wanted expected tolerance
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}}}

proc figure {name table} {
    global here
    return [dict get [sparam::measure [file join $here cases $table]] $name]
}

# ATTENUATOR
# S11 0.1, S21 = S12 0.5, S22 0.2 at every frequency: delta = 0.02 - 0.25,
# K = (1 - 0.01 - 0.04 + 0.0529) / (2 x 0.25) = 2.0058
test sparam-attenuator-s21 {S21 of a 6 dB attenuator} -body {
    figure s21_10g_db sparam_attenuator.txt
} -match within -result {-6.0206 0.001}

test sparam-attenuator-k {Rollett K by hand} -body {
    figure k_min sparam_attenuator.txt
} -match within -result {2.0058 0.001}

test sparam-attenuator-delta {|delta| by hand} -body {
    figure delta_max sparam_attenuator.txt
} -match within -result {0.23 0.0005}

test sparam-attenuator-s11 {S11 and S22 kept apart} -body {
    list [format %.3f [figure s11_max_db sparam_attenuator.txt]] [format %.3f [figure s22_max_db sparam_attenuator.txt]]
} -result {-20.000 -13.979}

test sparam-attenuator-flat-low {flat to 0.1 GHz gives the first swept frequency} -body {
    figure f3db_low_ghz sparam_attenuator.txt
} -match within -result {0.1 1e-9}

test sparam-attenuator-flat-high {flat to the end gives the last swept frequency} -body {
    figure f3db_high_ghz sparam_attenuator.txt
} -match within -result {200 1e-6}

# LOW-PASS
# S21 = 4 / (1 + j f / 50 GHz), so S21 at 10 GHz is 20 log(4 / sqrt(1.04)) and the -3 dB point
# lies at 50 GHz x sqrt(10^0.3 x 1.04 - 1) = 51.843 GHz
test sparam-lowpass-s21 {S21 at 10 GHz} -body {
    figure s21_10g_db sparam_lowpass.txt
} -match within -result {11.8709 0.001}

test sparam-lowpass-f3db {upper -3 dB point} -body {
    figure f3db_high_ghz sparam_lowpass.txt
} -match within -result {51.843 0.1}

test sparam-lowpass-k {K and |delta| against an independent computation} -body {
    list [format %.4f [figure k_min sparam_lowpass.txt]] [format %.4f [figure delta_max sparam_lowpass.txt]]
} -result {0.3016 0.1897}

# WORST OF A WINDOW, BOTH ORDERS
# S11 rises to 0.29 at 60 GHz and S22 falls from 0.3 at 1 GHz, both growing further outside
# the window. The mirror table swaps the two.
test sparam-worst-high-end {largest S11 at 60 GHz, S22 at 1 GHz} -body {
    list [format %.3f [figure s11_max_db sparam_lowpass.txt]] [format %.3f [figure s22_max_db sparam_lowpass.txt]]
} -result {-10.752 -10.458}

test sparam-worst-low-end {largest S11 at 1 GHz, S22 at 60 GHz} -body {
    list [format %.3f [figure s11_max_db sparam_lowpass_mirror.txt]] [format %.3f [figure s22_max_db sparam_lowpass_mirror.txt]]
} -result {-10.458 -10.752}

# HIGH-PASS
# S21 = 4 x / (1 + x), x = j f / 0.5 GHz, on a grid without 10 GHz. The -3 dB point lies at
# 0.5 GHz / sqrt(10^0.3 x 1.0025 - 1) = 0.49994 GHz.
test sparam-highpass-s21 {S21 interpolated at 10 GHz} -body {
    figure s21_10g_db sparam_highpass.txt
} -match within -result {12.0304 0.001}

test sparam-highpass-f3db {lower -3 dB point} -body {
    figure f3db_low_ghz sparam_highpass.txt
} -match within -result {0.49994 0.001}

test sparam-single-scale {wrdata with one frequency column} -body {
    figure f3db_low_ghz sparam_highpass_single.txt
} -match within -result {0.49994 0.001}

# FAILURES
test sparam-late-start {a flat low side with a sweep from 0.5 GHz is no pass} -body {
    sparam::f3db_low [sparam::read_table [file join $here cases sparam_late_start.txt]]
} -returnCodes error -match glob -result {S21 never falls 3 dB*starts above 0.1 GHz*}

test sparam-late-start-measure {the whole measurement fails too} -body {
    sparam::measure [file join $here cases sparam_late_start.txt]
} -returnCodes error -match glob -result {*}

test sparam-missing {missing table} -body {
    sparam::measure [file join $here cases sparam_absent.txt]
} -returnCodes error -match glob -result {no S-parameter table*}

test sparam-garbled-row {row with a column missing} -body {
    sparam::measure [file join $here cases sparam_garbled_row.txt]
} -returnCodes error -match glob -result {*line 30: 11 columns*}

test sparam-garbled-value {dash in place of a number} -body {
    sparam::measure [file join $here cases sparam_garbled_value.txt]
} -returnCodes error -match glob -result {*line 30: '-' is not a number}

# COMMAND LINE
test sparam-command {prints every figure} -body {
    regexp -all -line {^\w+ = \S+$} [exec tclsh $script [file join $here cases sparam_attenuator.txt]]
} -result 7

test sparam-command-fails {prints nothing on stdout and exits non-zero} -body {
    set status [catch {exec tclsh $script [file join $here cases sparam_garbled_row.txt] 2>/dev/null} output]
    list $status $output
} -result {1 {child process exited abnormally}}

cleanupTests
