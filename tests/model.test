package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench sparam.tcl]
source [file join $here .. model fit.tcl]
source [file join $here .. model fit_run.tcl]

# -result {expected tolerance}
customMatch within {apply {{wanted actual} {
    lassign $wanted expected tolerance
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}}}

proc case {name} {
    global here
    return [file join $here cases $name]
}

proc fitted {name} {
    return [fit::s21 [fit::s21_points [sparam::read_table [case $name]]]]
}

# KNOWN POLE PAIR
# The table is S21 = k H(s) with H the high-pass at 0.15 GHz, the feed shelf
# (pole 0.25, zero 0.4 GHz), the loss shelf (pole 8, zero 12 GHz), a zero at
# 85 GHz, a pole at 45 GHz and the pair 1 / (1 + s / (w0 Q) + (s / w0)^2) at
# 95 GHz with Q 1.1, k setting 12.5 dB at 10 GHz.
test model-pair {the fit returns the pole pair, the gain and the poles} -body {
    set p [fitted model_pole_pair.txt]
    list [format %.3f [dict get $p LINE_PAIR_GHZ]] [format %.4f [dict get $p LINE_PAIR_Q]] \
        [format %.4f [dict get $p GAIN_10G_DB]] [format %.2f [dict get $p CELL_POLE_GHZ]] \
        [format %.2f [dict get $p CE_ZERO_GHZ]] [format %.4f [dict get $p LOW_CORNER_GHZ]]
} -result {95.000 1.1000 12.5000 45.00 85.00 0.1500}

test model-pair-error {the fitted curve follows the table} -body {
    set points [fit::s21_points [sparam::read_table [case model_pole_pair.txt]]]
    fit::worst_error [fit::s21 $points] $points 1e9 70e9
} -match within -result {0 0.001}

# 12.5 dB + 20 log(|H(40 GHz)| / |H(10 GHz)|), from the complex factors
test model-pair-s21 {the law's value at 40 GHz} -body {
    set p [dict create GAIN_10G_DB 12.5 LOW_CORNER_GHZ 0.15 FEED_POLE_GHZ 0.25 FEED_ZERO_GHZ 0.4 \
        LOSS_POLE_GHZ 8 LOSS_ZERO_GHZ 12 CE_ZERO_GHZ 85 CELL_POLE_GHZ 45 LINE_PAIR_GHZ 95 LINE_PAIR_Q 1.1]
    fit::s21_db $p 40e9
} -match within -result {10.2527 0.0005}

# WORST OF A BAND, BOTH ORDERS
# A rippled curve, as a mismatched termination gives, needs no cell pole, which
# runs off to infinity unless it is held at its bound
test model-unneeded-pole {a pole the curve does not need stays a number} -body {
    set points {}
    for {set k 0} {$k <= 90} {incr k} {
        set hz [expr {0.02e9 * 10 ** ($k * 3.74 / 90.0)}]
        set x [expr {$hz / 1e9}]
        set h2 [expr {($x / 0.15) ** 2 / (1 + ($x / 0.15) ** 2) * (1 + 0.3 * sin($x / 5.0))}]
        lappend points [list $hz [expr {10 + 10 * log10($h2)}]]
    }
    format %.0f [dict get [fit::s21 $points] CELL_POLE_GHZ]
} -result 10000

test model-worst-first {the larger error first} -body {
    set p [dict create GAIN_10G_DB 10 LOW_CORNER_GHZ 1e-6 FEED_POLE_GHZ 1 FEED_ZERO_GHZ 1 \
        LOSS_POLE_GHZ 1 LOSS_ZERO_GHZ 1 CE_ZERO_GHZ 1e6 CELL_POLE_GHZ 1e6 LINE_PAIR_GHZ 1e6 LINE_PAIR_Q 1]
    fit::worst_error $p {{2e9 10.3} {20e9 9.9}} 1e9 70e9
} -match within -result {0.3 1e-6}

test model-worst-last {the larger error last} -body {
    fit::worst_error $p {{2e9 10.1} {20e9 9.6}} 1e9 70e9
} -match within -result {0.4 1e-6}

# KNOWN COMPRESSION CURVE
# Rapp's law with 12 dB, OUTPUT_SAT_V 0.8 V and smoothness 2: the output 1 dB
# point is 0.8 (10^0.2 - 1)^(1/4) 10^(-1/20) = 0.6236 V, 5.8972 dBm.
proc rapp_points {gain sat smoothness} {
    set points {}
    for {set level -30} {$level <= 4} {incr level} {
        lappend points [list $level [fit::rapp_db $gain $sat $smoothness [fit::incident_v $level]]]
    }
    return $points
}

test model-rapp-by-hand {the law's 1 dB point} -body {
    fit::rapp_op1db 0.8 2
} -match within -result {5.8972 0.0005}

test model-rapp-fit {the fitted 1 dB point comes back} -body {
    lassign [fit::rapp [rapp_points 12 0.8 2]] gain sat smoothness
    fit::rapp_op1db $sat $smoothness
} -match within -result {5.8972 0.1}

test model-rapp-shape {the fitted law} -body {
    lassign [fit::rapp [rapp_points 12 0.8 2]] gain sat smoothness
    list [format %.2f $gain] [format %.2f $sat] [format %.1f $smoothness]
} -result {12.00 0.80 2.0}

# smoothness 1.2 and 0.7 V: 0.7 (10^0.12 - 1)^(1/2.4) 10^(-1/20) = 0.3873 V
test model-rapp-soft {a softer law, 1 dB point at 1.7584 dBm} -body {
    lassign [fit::rapp [rapp_points 9 0.7 1.2]] gain sat smoothness
    fit::rapp_op1db $sat $smoothness
} -match within -result {1.7584 0.1}

test model-rapp-short {no 1 dB of compression is an error} -body {
    fit::rapp [lrange [rapp_points 12 0.8 2] 0 20]
} -returnCodes error -match glob -result {*no 1 dB compression*}

test model-rapp-garbled {a point that is no number} -body {
    fit::rapp {{-30 12} {-29 12} {-28 12} {-27 x} {-26 11}}
} -returnCodes error -match glob -result {*not a level and a gain*}

# DETECTOR LAW
test model-detector {gain and knee of the law come back} -body {
    set points [lmap a {0.002 0.005 0.01 0.015 0.02 0.025 0.03} {list $a [fit::detector_out 1500 0.02 $a]}]
    lassign [fit::detector $points] gain sat
    list [format %.2f $gain] [format %.5f $sat]
} -result {1500.00 0.02000}

test model-detector-falling {an output that falls is an error} -body {
    fit::detector {{0.002 0.004} {0.005 0.002} {0.01 -0.1} {0.02 0.5}}
} -returnCodes error -match glob -result {*not a positive amplitude and output*}

test model-tau {63% of a step of known time constant} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 0.02e-9}]
        lappend times $t
        lappend values [expr {$t < 1e-9 ? 0.1 : 0.1 + 0.5 * (1 - exp(-($t - 1e-9) / 1.5e-9))}]
    }
    fit::settling_tau $times $values 1e-9 0.1 0.6
} -match within -result {1.5e-9 0.02e-9}

# THE MODEL IN ICARUS
# A parameter file with a flat S21 of 10 dB, so the model's 1 dB point and its
# 10 GHz gain follow from the law by hand.
test model-run {S21 and the stepped 1 dB point of kobra_amp} -setup {
    set folder [makeDirectory model_run]
    file copy -force [case model_flat.svh] [file join $folder kobra_fit.svh]
} -body {
    set levels {}
    for {set step 0} {$step <= 600} {incr step} {
        lappend levels [expr {-30 + 0.05 * $step}]
    }
    set results [fit::run_model $folder $folder [concat {{10e9 -60}} [lmap level $levels {list 20e9 $level}]]]
    set gains [lmap row [lrange $results 1 end] {
        expr {20 * log10([lindex $row 4] / [fit::incident_v [lindex $row 1]])}
    }]
    lassign [one_db_crossing $levels $gains [lindex $results 1 2]] ip1db op1db
    list [format %.3f [lindex $results 0 2]] [format %.3f $op1db] [format %.4f [expr {[lindex $results 0 3] / [fit::incident_v -60]}]]
} -cleanup {
    removeDirectory model_run
} -result {10.000 5.897 1.1220}

test model-stepped-short {a drive that never compresses by 1 dB} -body {
    one_db_crossing {-30 -20 -10 0} {10 10 9.8 9.2} 10
} -returnCodes error -match glob -result {no 1 dB compression*}

# FAILURES
test model-missing-table {a missing S-parameter table} -body {
    fitted model_absent.txt
} -returnCodes error -match glob -result {no S-parameter table*}

test model-garbled-table {a table with a garbled value} -body {
    fitted model_garbled.txt
} -returnCodes error -match glob -result {*is not a number*}

test model-missing-parameters {the model without its parameter file} -setup {
    set folder [makeDirectory model_empty]
} -body {
    fit::run_model $folder $folder {{10e9 -60}}
} -cleanup {
    removeDirectory model_empty
} -returnCodes error -match glob -result {no kobra_fit.svh*}

test model-bad-parameter {a parameter that is no number is not written} -setup {
    set path [makeFile {} model_bad.svh]
} -body {
    fit::write_parameters $path {generated} {GAIN_10G_DB 11 DET_SAT_V nan}
} -cleanup {
    removeFile model_bad.svh
} -returnCodes error -match glob -result {parameter DET_SAT_V is not a number*}

cleanupTests
