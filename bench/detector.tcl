# Figures of the detector bench from detector.txt in the run folder.
source [file join [file dirname [info script]] tone.tcl]

namespace eval detector {
    variable tone 5e9
    variable tapDb 4.02      ;# 6.02 dB output tap less the 2 dB replica tap
    variable stepDb 0.5
    variable gainStageRangeMv 300
}

# Windows of one bit trial that starts at t0, as the controller runs it: mute
# and both autozeros from t0, az_det low at t0 + 25 ns, az_cmp low at
# t0 + 30 ns, mute low at t0 + 35 ns, strobe at t0 + 55 ns. Each window is a
# whole number of 5 GHz periods and ends where the chain hands its value on.
# The bench runs on to t0 + 80 ns, where the tone-on level has settled.
proc detector::trial_windows {t0} {
    return [dict create \
        az [list [expr {$t0 + 20e-9}] [expr {$t0 + 25e-9}]] \
        muted [list [expr {$t0 + 28e-9}] [expr {$t0 + 30e-9}]] \
        on [list [expr {$t0 + 53e-9}] [expr {$t0 + 55e-9}]] \
        final [list [expr {$t0 + 78e-9}] [expr {$t0 + 80e-9}]]]
}

# Share of the tone-on step still to come at the strobe, in percent, the
# larger of the two preamp inputs
proc detector::settling_pct {data windows} {
    set worst 0.0
    foreach name {pa pb} {
        set muted [mean_in $data $name $windows muted]
        set on [mean_in $data $name $windows on]
        set final [mean_in $data $name $windows final]
        if {$final == $muted} {
            error "no tone-on step at $name"
        }
        set worst [expr {max($worst, abs(($final - $on) / ($final - $muted)))}]
    }
    return [expr {100.0 * $worst}]
}

proc detector::mean_in {data name windows key} {
    lassign [dict get $windows $key] t0 t1
    return [mean_value [column $data time] [column $data $name] $t0 $t1]
}

proc detector::amplitude_in {data name windows key} {
    variable tone
    lassign [dict get $windows $key] t0 t1
    return [tone_amplitude [column $data time] [column $data $name] $tone $t0 $t1]
}

proc detector::db10 {ratio} {
    if {$ratio <= 0} {
        error "ratio $ratio has no decibel value"
    }
    return [expr {10.0 * log10($ratio)}]
}

proc detector::largest_magnitude {values} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

proc detector::figures {path code windows} {
    variable tapDb
    variable stepDb
    variable gainStageRangeMv
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "code $code is not a DAC code"
    }
    set data [read_table $path]

    # gain applied, from the port voltages that the taps see
    set gainDb [db20 [expr {[amplitude_in $data v(rfout) $windows on] / [amplitude_in $data v(rfin) $windows on]}]]

    # what the comparator compares: the tone-on values less those it stored muted
    set paDiff [expr {[mean_in $data pa $windows on] - [mean_in $data pa $windows muted]}]
    set pbDiff [expr {[mean_in $data pb $windows on] - [mean_in $data pb $windows muted]}]
    if {$paDiff <= 0 || $pbDiff <= 0} {
        error "detector signals must rise with the tone (pa $paDiff, pb $pbDiff)"
    }
    set readDb [expr {$tapDb + $stepDb * $code + [db10 [expr {$pbDiff / $paDiff}]]}]

    # muted offsets: squarer outputs while az_det holds, gain stages after it lets go
    set detOffset [largest_magnitude [list [mean_in $data sqa $windows az] [mean_in $data sqb $windows az]]]
    set stageOffset [largest_magnitude [list [mean_in $data ga $windows muted] [mean_in $data gb $windows muted]]]
    set signal [expr {[mean_in $data sqa $windows on] - [mean_in $data sqa $windows az]}]

    return [list \
        ratio_error_db [expr {abs($readDb - $gainDb)}] \
        ratio_error_signed_db [expr {$readDb - $gainDb}] \
        gain_true_db $gainDb \
        pa_diff_mv [expr {1e3 * $paDiff}] \
        pb_diff_mv [expr {1e3 * $pbDiff}] \
        sensitivity_mv_per_db [expr {1e3 * $pbDiff * log(10) / 10}] \
        det_signal_mv [expr {1e3 * $signal}] \
        det_offset_mv [expr {1e3 * $detOffset}] \
        det_fullscale_mv [expr {2e3 * [mean_in $data sqcm $windows az]}] \
        gs_offset_mv [expr {1e3 * $stageOffset}] \
        gs_range_mv $gainStageRangeMv \
        pa_cm_v [mean_in $data pacm $windows on] \
        pb_cm_v [mean_in $data pbcm $windows on] \
        settling_pct [settling_pct $data $windows]]
}

# usage: tclsh bench/detector.tcl CODE T0, in the run folder of the bench
if {[info exists argv0] && [file tail $argv0] eq "detector.tcl"} {
    lassign $argv code t0
    set windows [detector::trial_windows $t0]
    foreach {name value} [detector::figures [file join $env(SIGNOFF_DIR) detector.txt] $code $windows] {
        puts [format "%s = %.4g" $name $value]
    }
}
