# Swing bench: finds the 20 GHz drive of 1 dB compression on a stepped
# drive, then runs that drive with test_en low and high and prints the
# largest collector-emitter voltage of every HBT in the IP.
set here [file dirname [info script]]
source [file join $here tone.tcl]
source [file join $here compress.tcl]
source [file join $here rundeck.tcl]

set frequency 20e9
set levels {-24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6 8}
set dwell 0.6e-9

# emf amplitude of a 50 ohm source for a drive in dBm
proc emf {dbm} {
    return [expr {2.0 * sqrt(2 * 50 * 1e-3 * pow(10, $dbm / 10.0))}]
}

proc fixture {test_en drive} {
    return [string map [list @TEST_EN@ $test_en @DRIVE@ $drive] {
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iiref vcc iref 100u
vclk clks 0 pulse(0 {vddl} 1n 50p 50p 2.45n 5n)
rclk clks clk 50
vrst rst_n 0 {vddl}
vten test_en 0 @TEST_EN@
csdo sdo 0 10f
cdone done 0 10f
xdut rfin rfout vcc vddl 0 iref clk rst_n test_en sdo done kobra_top
@DRIVE@
rsrc src p1 50
cbin p1 rfin 10n
lbout vcc rfout 10u
cbout rfout pl 10n
rload pl 0 50
}]
}

# STEPPED DRIVE
set points {}
set t 0.0
foreach level $levels {
    lappend points [format %.4g $t] [format %.6g [emf $level]]
    set t [expr {$t + $dwell}]
    lappend points [format %.4g [expr {$t - 20e-12}]] [format %.6g [emf $level]]
}
set stop [expr {[llength $levels] * $dwell}]
set drive "bsrc src 0 v = pwl(time, [join $points {, }]) * sin(6.283185307*$frequency*time)"
write_deck stepped "KOBRA swing, stepped 20 GHz drive" "[fixture 0 $drive]
.save v(src) v(pl)
.control
tran 1p $stop 0 2.5p
set wr_singlescale
set wr_vecnames
wrdata stepped.txt v(src) v(pl)
.endc"
run_deck stepped
set data [read_table [file join $env(SIGNOFF_DIR) stepped.txt]]
set time [column $data time]
set gains {}
set start 0.0
foreach level $levels {
    set t1 [expr {$start + $dwell - 50e-12}]
    set t0 [expr {$t1 - 8.0 / $frequency}]
    set incident [expr {[tone_amplitude $time [column $data v(src)] $frequency $t0 $t1] / 2}]
    set output [tone_amplitude $time [column $data v(pl)] $frequency $t0 $t1]
    lappend gains [db20 [expr {$output / $incident}]]
    set start [expr {$start + $dwell}]
}
lassign [compression_point $levels $gains] in1db out1db gain
puts [format "swing_gain_20g_db = %.3f" $gain]
puts [format "swing_ip1db_20g_dbm = %.3f" $in1db]
puts [format "swing_op1db_20g_dbm = %.3f" $out1db]

# FULL SWING, BOTH TEST_EN STATES
set worst -1e9
foreach {state level} [list low 0 high {{vddl}}] {
    set drive "vrf src 0 dc 0 sin(0 [format %.6g [emf $in1db]] $frequency)"
    write_deck swing_$state "KOBRA swing at 1 dB compression, test_en $state" "[fixture $level $drive]
.control
tran 1p 2n 0 2.5p
.endc
.include [file join [pwd] build bench hbt_top.inc]"
    set value [log_figure [run_deck swing_$state] vce_max_v]
    puts [format "vce_max_%s_v = %.4f" $state $value]
    set worst [expr {max($worst, $value)}]
}
puts [format "vce_max_v = %.4f" $worst]
