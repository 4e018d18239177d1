package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench detector.tcl]
set cases [file join [file dirname [info script]] cases]

# The tables hold a 5 mV tone at rfin, 11 dB more at rfout, and pa, pb, ga,
# gb, sqa, sqb stepping from muted to tone-on values at 3.5 ns with ripple.
set windows [dict create az {1e-9 2e-9} muted {2e-9 3e-9} on {4e-9 6e-9} final {5e-9 6e-9}]

proc figure {path code windows name} {
    return [dict get [detector::figures $path $code $windows] $name]
}

test detector-1 {ratio error of a known trial} {
    format %.4f [figure [file join $cases det_trial.txt] 14 $windows ratio_error_signed_db]
} 0.2131

test detector-2 {the same trial with the paths exchanged} {
    format %.4f [figure [file join $cases det_swapped.txt] 14 $windows ratio_error_signed_db]
} -0.1731

test detector-2a {the row takes the size of the error} {
    format %.4f [figure [file join $cases det_swapped.txt] 14 $windows ratio_error_db]
} 0.1731

test detector-3 {the code moves the reading by half a dB a step} {
    format %.4f [figure [file join $cases det_trial.txt] 16 $windows ratio_error_signed_db]
} 1.2131

test detector-4 {applied gain from the port tones} {
    format %.3f [figure [file join $cases det_trial.txt] 14 $windows gain_true_db]
} 11.000

test detector-5 {signals are tone-on less muted, averaged over the ripple} {
    set all [detector::figures [file join $cases det_trial.txt] 14 $windows]
    format "%.3f %.3f %.3f" [dict get $all pa_diff_mv] [dict get $all pb_diff_mv] [dict get $all det_signal_mv]
} {11.000 11.500 3.000}

test detector-6 {largest muted offsets, both orders} {
    set first [detector::figures [file join $cases det_trial.txt] 14 $windows]
    set second [detector::figures [file join $cases det_swapped.txt] 14 $windows]
    format "%.2f %.2f %.2f %.2f" [dict get $first gs_offset_mv] [dict get $second gs_offset_mv] \
        [dict get $first det_offset_mv] [dict get $second det_offset_mv]
} {4.00 4.00 0.50 0.50}

test detector-7 {common modes at the preamp inputs} {
    set all [detector::figures [file join $cases det_trial.txt] 14 $windows]
    format "%.3f %.3f" [dict get $all pa_cm_v] [dict get $all pb_cm_v]
} {0.600 0.580}

test detector-8 {trial windows follow the controller's cycles} {
    set trial [detector::trial_windows 20e-9]
    format "%.0f %.0f %.0f %.0f" {*}[lmap t [concat [dict get $trial muted] [dict get $trial on]] {expr {$t * 1e9}}]
} {48 50 73 75}

# The settling tables step pa and pb from their muted levels at 2 ns with
# time constants of 1 ns and 0.5 ns, the other way round in the swapped one.
set settling [dict create az {0.2e-9 1e-9} muted {1e-9 2e-9} on {4.8e-9 5e-9} final {9e-9 10e-9}]

test detector-14 {share of the step still to come at the strobe} {
    format %.2f [figure [file join $cases det_settling.txt] 14 $settling settling_pct]
} 5.46

test detector-15 {the slower input is taken in either order} {
    format %.2f [figure [file join $cases det_settling_swapped.txt] 14 $settling settling_pct]
} 5.46

test detector-16 {trial windows run on to the settled level} {
    format "%.0f %.0f" {*}[lmap t [dict get [detector::trial_windows 20e-9] final] {expr {$t * 1e9}}]
} {98 100}

test detector-9 {a signal that falls with the tone fails} -body {
    set reversed [dict create az {1e-9 2e-9} muted {4e-9 6e-9} on {2e-9 3e-9} final {5e-9 6e-9}]
    detector::figures [file join $cases det_trial.txt] 14 $reversed
} -returnCodes error -match glob -result {*must rise*}

test detector-10 {a code outside the DAC fails} -body {
    detector::figures [file join $cases det_trial.txt] 32 $windows
} -returnCodes error -match glob -result {*not a DAC code*}

test detector-11 {a garbled table fails} -body {
    detector::figures [file join $cases det_garbled.txt] 14 $windows
} -returnCodes error -match glob -result {*12 columns expected*}

test detector-12 {a table that stops before the strobe fails} -body {
    detector::figures [file join $cases det_short.txt] 14 $windows
} -returnCodes error -match glob -result {*outside the table*}

test detector-13 {a missing table fails} -body {
    detector::figures [file join $cases absent.txt] 14 $windows
} -returnCodes error -match glob -result {*couldn't open*}

cleanupTests
