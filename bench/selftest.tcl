# Self-test bench: S21 and S11 at the tone with test_en low, then the full
# sequence on transistors, and the code shifted out on sdo against that S21.
# The two analyses are separate decks because d_cosim does not survive a
# second analysis in one ngspice run.
set here [file dirname [info script]]
source [file join $here sdo_code.tcl]
source [file join $here rundeck.tcl]

# f, re and im of S11, re and im of S21, one row
proc tone_sparameters {path} {
    set handle [open $path r]
    set rows [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $rows] != 1} {
        error "$path: one row expected, found [llength $rows]"
    }
    set fields [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[llength $fields] != 5} {
        error "$path: five columns expected"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "$path: not a number: $field"
        }
    }
    lassign $fields frequency re11 im11 re21 im21
    set s21 [expr {hypot($re21, $im21)}]
    set match [expr {hypot(1.0 + $re11, $im11)}]
    if {$s21 <= 0 || $match <= 0} {
        error "$path: S21 or 1 + S11 is zero"
    }
    return [list $frequency [expr {20 * log10($s21)}] [expr {20 * log10($match)}]]
}

# the SAR keeps the largest code whose threshold 4 + 0.5 n dB lies at or
# below the gain, so a code stands for the middle of its half-dB step
proc code_gain_db {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "code $code is not a 5-bit code"
    }
    return [expr {4.25 + 0.5 * $code}]
}

proc selftest_figures {folder threshold} {
    lassign [tone_sparameters [file join $folder selftest_sp.txt]] frequency s21 match
    set code [sdo_code::decode [file join $folder selftest_tran.txt] $threshold]
    set error [expr {abs([code_gain_db $code] - $s21)}]
    return [list code $code s21_5g_db $s21 match_5g_db $match code_error_db $error]
}

proc fixture {tone level sequence} {
    set vinc [expr {sqrt(2 * 50 * 1e-3 * pow(10, $level / 10.0))}]
    if {$sequence} {
        set controls {
vrst rsts 0 pwl(0 0 4n 0 4.05n {vddl})
vten tens 0 pwl(0 0 12n 0 12.05n {vddl})}
    } else {
        set controls {
vrst rsts 0 0
vten tens 0 0}
    }
    # The clock is a sine that crosses vddl/2 where a 50 ps pulse edge did. It
    # sets no breakpoints, and the trapezoidal transient stalled at the start
    # of a pulse's falling edge. Only the controller's input bridge sees clk.
    return [string map [list @CONTROLS@ $controls @EMF@ [format %.6g [expr {2 * $vinc}]] @TONE@ $tone] {
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iiref vcc iref 100u
vclk clks 0 sin({vddl/2} {vddl/2} 200e6 0 0 -73.8)
rclk clks clk 50
@CONTROLS@
rrst rsts rst_n 50
rten tens test_en 50
csdo sdo 0 10f
cdone done 0 10f
xdut rfin rfout vcc vddl 0 iref clk rst_n test_en sdo done kobra_top
vrf src 0 dc 0 sin(0 @EMF@ @TONE@) portnum 1 z0 50
cbin src rfin 10n
lbout vcc rfout 10u
cbout rfout pl 10n
vload pl 0 dc 0 ac 0 portnum 2 z0 50
}]
}

# The tone sets the step, ten points a period and never more than 20 ps, so
# the tone's integration error stays the same at every frequency. Trapezoidal
# integration holds the tone's amplitude at that step, where gear would damp it
# unless given twice the points. Plain trapezoidal integration stalled in the
# bias generator's HBTs, so xmu of 0.48 gives it a little damping. Keep xmu near
# 0.5, because the damping builds up along the lines. At 0.4 the amplifier's
# gain at 5 GHz read 0.14 to 0.22 dB below its S21, at 0.48 about 0.05 dB.
# xtrtol puts back the usual truncation tolerance of 7, which ngspice lowers to
# 1 whenever XSPICE bridges are present.
proc transient_step {tone} {
    if {![string is double -strict $tone] || $tone <= 0} {
        error "tone $tone is not a frequency"
    }
    return [expr {min(20e-12, 0.1 / $tone)}]
}

# The transient has stalled with a timestep too small at one clock edge on one
# step and run through on a step 4% shorter, which moves every time point.
# Two shorter steps are tried before the bench fails.
proc transient_steps {tone} {
    set step [transient_step $tone]
    return [lmap factor {1.0 0.96 0.92} {format %.4g [expr {$factor * $step}]}]
}

proc transient_control {step stop} {
    return [string map [list @STEP@ $step @STOP@ $stop] {
.option method=trap xmu=0.48
.save v(clk) v(sdo) v(done)
.control
set xtrtol=7
tran @STEP@ @STOP@ 0 @STEP@
rusage totiter accept rejected time
wrdata selftest_tran.txt v(clk) v(sdo) v(done)
.endc}]
}

proc run_sequence {tone level stop} {
    return [run_on_limits selftest_tran "KOBRA self-test sequence" [transient_steps $tone] \
        "[fixture $tone $level 1][transient_control @LIMIT@ $stop]"]
}

if {[info exists argv0] && [file tail $argv0] eq "selftest.tcl"} {
    set tone 5e9
    set level -35
    if {[info exists env(SIGNOFF_TONE)] && $env(SIGNOFF_TONE) ne ""} {set tone $env(SIGNOFF_TONE)}
    if {[info exists env(SIGNOFF_LEVEL)] && $env(SIGNOFF_LEVEL) ne ""} {set level $env(SIGNOFF_LEVEL)}

    # S-PARAMETERS AT THE TONE, TEST_EN LOW
    write_deck selftest_sp "KOBRA S-parameters at the self-test tone" "[fixture $tone $level 0]
.control
sp lin 1 $tone $tone
set wr_singlescale
wrdata selftest_sp.txt s_1_1 s_2_1
.endc"
    run_deck selftest_sp

    # FULL SEQUENCE: RESET, TEST_EN AT 12 NS, UP TO 99 CYCLES AND THE FIVE SDO BITS
    run_sequence $tone $level 520n

    foreach {name value} [selftest_figures $env(SIGNOFF_DIR) [expr {$env(SIGNOFF_VDDL) / 2.0}]] {
        puts [format "%s = %.4g" $name $value]
    }
}
