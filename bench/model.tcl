set here [file dirname [info script]]
source [file join $here rundeck.tcl]
source [file join $here tone.tcl]
source [file join $here sparam.tcl]
source [file join $here compress.tcl]
source [file join $here .. model fit.tcl]
source [file join $here .. model fit_run.tcl]

# AMPLIFIER LEVEL
# kobra_top as the amplifier alone: the DAC, comparator and controller are
# left out, and the detectors too where the run needs no tap ratio. The bench
# holds the nets that the controller drove, with the taps live and both
# detectors reset, and loads the bias lines of the preamp and of any missing
# gain stage as they do. An open bias line stalls the transient at fast_cold
# and slow_cold on the bias generator's sink.
proc amplifier_level {with_detectors} {
    set handle [open [file join [pwd] spice kobra_top.spice] r]
    set text [read $handle]
    close $handle
    set dropped {xdac xpre xlatch xctrl}
    if {!$with_detectors} {
        lappend dropped xdeti xdeto
    }
    set lines {}
    set found {}
    set skipping 0
    foreach line [split $text \n] {
        if {$skipping && [string match +* $line]} {
            continue
        }
        set name [string tolower [lindex [regexp -inline {^\S+} $line] 0]]
        set skipping [expr {$name in $dropped}]
        if {$skipping} {
            lappend found $name
            continue
        }
        if {[regexp {^\.subckt\s+kobra_top\s} $line]} {
            set line [regsub {kobra_top} $line kobra_amp_top]
        }
        if {[string match .ends* $line]} {
            lappend lines "vmute mute gnd 0" "vazdet az_det vddl 0" \
                "xpreload ibpre ibpre vddl vddl sg13_lv_pmos w=48u l=1u ng=4 m=1"
            if {!$with_detectors} {
                lappend lines \
                    "xgsload_i ibgs_i ibgs_i vddl vddl sg13_lv_pmos w=20u l=1u ng=8 m=1" \
                    "xgsload_o ibgs_o ibgs_o vddl vddl sg13_lv_pmos w=20u l=1u ng=8 m=1"
            }
        }
        lappend lines $line
    }
    foreach name $dropped {
        if {$name ni $found} {
            error "kobra_top has no instance $name"
        }
    }
    return [join $lines \n]
}

proc supplies {test_en} {
    return "vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iiref vcc iref 100u
vten test_en 0 $test_en
vclk clk 0 0
vrst rst_n 0 {vddl}
rsdo sdo 0 1k
rdone done 0 1k
xdut rfin rfout vcc vddl 0 iref clk rst_n test_en sdo done kobra_amp_top"
}

# emf amplitude of a 50 ohm source for a drive in dBm
proc emf {dbm} {
    return [expr {2.0 * sqrt(2 * 50 * 1e-3 * pow(10, $dbm / 10.0))}]
}

# S-PARAMETERS AND TAP RATIOS
# test_en high and mute low, as while a decision is taken. The tap ratios
# are local to each tap, so both ports may drive the .ac run.
proc small_signal {} {
    global env
    write_deck model_sp "KOBRA model fit, S-parameters and tap ratios" "[supplies {{vddl}}]
cbin p1 rfin 10n
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
lbout vcc rfout 10u
cbout p2 rfout 10n
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
[amplifier_level 1]
.control
set num_threads=1
sp dec 40 0.01e9 200e9
wrdata model_sp.txt s_1_1 s_2_1 s_1_2 s_2_2
ac lin 1 5e9 5e9
let tap_in = mag(v(xdut.tapi) / v(rfin))
let tap_out = mag(v(xdut.tapo) / v(rfout))
print tap_in tap_out
.endc"
    set log [run_deck model_sp]
    set rows [sparam::read_table [file join $env(SIGNOFF_DIR) model_sp.txt]]
    set match {}
    foreach row $rows {
        lassign [lindex $row 1] re im
        lappend match [list [lindex $row 0] [expr {20 * log10(hypot(1 + $re, $im))}]]
    }
    return [dict create rows $rows \
        tap_in [log_figure $log tap_in] tap_out [log_figure $log tap_out] \
        s21_5g_db [sparam::s21_db_at $rows 5e9] match_5g_db [sparam::value_at $match 5e9]]
}

# RAMPED 20 GHZ DRIVE
# As in the swing bench, the drive rises by 1 dB every 0.3 ns and the gain at
# a level is read over the 8 periods centred where the drive passes it. The
# ramp starts low enough for the first levels to be uncompressed and runs
# about 5 dB past the 1 dB point, so that the law's knee is fitted.
proc ramped_drive {frequency levels} {
    global env
    set first [expr {[lindex $levels 0] - 1}]
    set seconds_per_db 0.3e-9
    set stop [expr {([lindex $levels end] - $first) * $seconds_per_db + 4.5 / $frequency}]
    set growth [expr {log(10.0) / 20.0 / $seconds_per_db}]
    write_deck model_ramp "KOBRA model fit, ramped 20 GHz drive" "[supplies 0]
bsrc src 0 v = [format %.6g [emf $first]] * exp([format %.6g $growth] * time) * sin(6.283185307*$frequency*time)
rsrc src p1 50
cbin p1 rfin 10n
lbout vcc rfout 10u
cbout rfout pl 10n
rload pl 0 50
[amplifier_level 0]
.save v(src) v(pl)
.control
set num_threads=1
tran 1p [format %.4g $stop] 0 2.5p
set wr_singlescale
set wr_vecnames
wrdata model_ramp.txt v(src) v(pl)
.endc"
    run_deck model_ramp
    set data [read_table [file join $env(SIGNOFF_DIR) model_ramp.txt]]
    set points [lmap level $levels gain [ramp_gains $data $levels $first $seconds_per_db $frequency] {
        list $level $gain
    }]
    return $points
}

# DETECTOR LAW
# One detector behind kobra_bias, its input driven straight at 5 GHz, so the
# law is referred to the detector's own input and the taps' ratios carry the
# rest. The far side of the series capacitors is released with the tone off,
# then the tone steps up through the amplitudes with 0.1 ns edges (a stepped
# source puts breakpoints into the run). Each level is read as the mean of the
# gain stage's differential output over the last nanosecond of its dwell.
proc detector_law {tone amplitudes} {
    global env
    set release 6e-9
    set lead 2e-9
    set dwell 6e-9
    set edge 0.1e-9
    set terms {}
    set previous 0.0
    set index 0
    foreach amplitude $amplitudes {
        set start [expr {$release + $lead + $index * $dwell}]
        lappend terms [format "%.6g*(1+tanh((time-%.6g)/%.6g))" [expr {($amplitude - $previous) / 2}] $start $edge]
        set previous $amplitude
        incr index
    }
    set stop [expr {$release + $lead + [llength $amplitudes] * $dwell}]
    write_deck model_det "KOBRA model fit, detector law at 5 GHz" "vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iiref vcc iref 100u
vten test_en 0 {vddl}
xbias iref vcc vddl 0 test_en vb0 vb1 vb2 vbdet ibgs_i ibgs_o ibpre vrefl kobra_bias
xcore 0 0 0 0 vcc vcc vcc vcc vb0
+ c0_1 c0_1 c1_1 c1_1 0 0 c0_2 c0_2 c1_2 c1_2 0 0
+ c0_3 c0_3 c1_3 c1_3 0 0 c0_4 c0_4 c1_4 c1_4 0 0 0 kobra_core
xgsload ibgs_o ibgs_o vddl vddl sg13_lv_pmos w=20u l=1u ng=8 m=1
xpreload ibpre ibpre vddl vddl sg13_lv_pmos w=48u l=1u ng=4 m=1
bin in 0 v = ([join $terms { + }]) * sin(6.283185307*$tone*time)
vazd az_det 0 pwl(0 {vddl} $release {vddl} [expr {$release + 100e-12}] 0)
xdet in vcc vddl 0 vbdet ibgs_i vrefl az_det outp outn kobra_det
.options method=trap xmu=0.4 reltol=1e-3
.save v(in) v(outp) v(outn)
.control
set num_threads=1
tran 2p [format %.4g $stop] 0 12.5p
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_det.txt v(in) out
.endc"
    run_deck model_det
    set data [read_table [file join $env(SIGNOFF_DIR) model_det.txt]]
    set time [column $data time]
    set out [column $data out]
    set zero [mean_value $time $out [expr {$release + $lead - 1e-9}] [expr {$release + $lead - 0.2e-9}]]
    set points {}
    set index 1
    foreach amplitude $amplitudes {
        set end [expr {$release + $lead + $index * $dwell - 2 * $edge}]
        set level [mean_value $time $out [expr {$end - 1e-9}] $end]
        lappend points [list $amplitude [expr {$level - $zero}]]
        incr index
    }
    set tau [fit::settling_tau $time $out [expr {$release + $lead}] $zero [expr {$zero + [lindex $points 0 1]}]]
    return [list $points $tau]
}

# FIGURES
proc main {} {
    global env
    set corner $env(SIGNOFF_CORNER)

    set small [small_signal]
    set rows [dict get $small rows]
    set s21_points [fit::s21_points $rows]
    set s21 [fit::s21 $s21_points]

    set ramp_levels {-30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2}
    set ramp [ramped_drive 20e9 $ramp_levels]
    lassign [fit::rapp $ramp] ramp_gain_db sat smoothness
    lassign [fit::one_db_point $ramp] ramp_reference ramp_ip1db ramp_op1db

    # The input detector sees about 5 mV at -35 dBm, the output detector up to
    # 27 mV at 19.5 dB of gain.
    set amplitudes {0.002 0.004 0.007 0.01 0.014 0.018 0.022 0.026 0.03}
    lassign [detector_law 5e9 $amplitudes] det_points tau
    lassign [fit::detector $det_points] det_gain det_sat

    set values $s21
    dict set values OUTPUT_SAT_V $sat
    dict set values SAT_SMOOTHNESS $smoothness
    dict set values S21_5G_DB [dict get $small s21_5g_db]
    dict set values MATCH_5G_DB [dict get $small match_5g_db]
    dict set values TAP_IN_GAIN [dict get $small tap_in]
    dict set values TAP_OUT_GAIN [dict get $small tap_out]
    dict set values DET_GAIN_PER_V2 $det_gain
    dict set values DET_SAT_V $det_sat
    dict set values DET_TAU_S $tau
    dict set values CMP_OFFSET_V 0.0
    set path [file join $env(SIGNOFF_DIR) kobra_fit.svh]
    fit::write_parameters $path [list \
        "Generated by bench/model.tcl with model/fit.tcl from the model bench's runs at $corner:" \
        "model_sp (S-parameters and tap ratios at 5 GHz), model_ramp (ramped 20 GHz drive)" \
        "and model_det (detector law at 5 GHz), extracted kobra_core." \
        "Detector law: out = DET_GAIN_PER_V2 a^2 / (1 + (a / DET_SAT_V)^6)^(1/3), out the change of" \
        "the gain stage's differential output, a the tone amplitude at the detector input." \
        "DET_TAU_S is the time to 63% of the first step of that output." \
        "CMP_OFFSET_V is 0, not measured here: the nominal comparator is symmetric, and the comparator bench gives its mismatch."] $values

    # MODEL AGAINST THE RUNS
    set band {}
    foreach point $s21_points {
        if {[lindex $point 0] >= 1e9 && [lindex $point 0] <= 70e9} {
            lappend band [list [lindex $point 0] -60]
        }
    }
    set model_levels {}
    for {set step 0} {$step <= 800} {incr step} {
        lappend model_levels [expr {-30 + 0.05 * $step}]
    }
    set drive [lmap level $model_levels {list 20e9 $level}]
    set results [fit::run_model $env(SIGNOFF_DIR) $env(SIGNOFF_DIR) [concat $band [list {10e9 -60}] $drive]]
    set count [llength $band]

    set worst 0.0
    foreach result [lrange $results 0 [expr {$count - 1}]] {
        lassign $result hz dbm model_db
        set worst [expr {max($worst, abs($model_db - [sparam::s21_db_at $rows $hz]))}]
    }
    set model_10g [lindex $results $count 2]
    set gains [lmap result [lrange $results [expr {$count + 1}] end] {
        lassign $result hz dbm model_db rfin rfout
        db20 [expr {$rfout / [fit::incident_v $dbm]}]
    }]
    # A soft law is compressed even at -30 dBm, so the 1 dB point is referred
    # to the model's own small-signal S21 at the tone
    set reference [lindex $results end 2]
    lassign [one_db_crossing $model_levels $gains $reference] model_ip1db model_op1db

    puts [format "s21_10g_db = %.4f" [sparam::s21_db_at $rows 10e9]]
    puts [format "model_s21_10g_db = %.4f" $model_10g]
    puts [format "s21_error_db = %.4f" [expr {abs($model_10g - [sparam::s21_db_at $rows 10e9])}]]
    puts [format "s21_fit_worst_db = %.4f" $worst]
    puts [format "transistor_op1db_20g_dbm = %.3f" $ramp_op1db]
    puts [format "transistor_ip1db_20g_dbm = %.3f" $ramp_ip1db]
    puts [format "op1db_20g_dbm = %.3f" $model_op1db]
    puts [format "ip1db_20g_dbm = %.3f" $model_ip1db]
    puts [format "law_op1db_dbm = %.3f" [fit::rapp_op1db $sat $smoothness]]
    puts [format "ramp_fit_worst_db = %.4f" [fit::rapp_worst_db $ramp_gain_db $sat $smoothness $ramp]]
    puts [format "det_law_worst_pct = %.3f" [fit::detector_worst_pct $det_gain $det_sat $det_points]]
    puts [format "det_tau_ns = %.4f" [expr {$tau * 1e9}]]
    puts [format "tap_in_gain = %.5f" [dict get $small tap_in]]
    puts [format "tap_out_gain = %.5f" [dict get $small tap_out]]

    # transistor points for the long records
    set handle [open [file join $env(SIGNOFF_DIR) ramp_points.txt] w]
    foreach point $ramp {
        puts $handle $point
    }
    close $handle
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
