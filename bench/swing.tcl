# Swing bench: finds the 20 GHz drive of 1 dB compression on a stepped
# drive, then runs that drive at 20 GHz and at 2 GHz with test_en low and
# high and prints the largest collector-emitter voltage of every HBT in the
# IP, the stack sum and the Vce of each stacked device.
set here [file dirname [info script]]
source [file join $here tone.tcl]
source [file join $here compress.tcl]
source [file join $here rundeck.tcl]
source [file join $here stack.tcl]

set frequency 20e9
set levels {-20 -16 -12 -8 -6 -5 -4 -3 -2 -1 0}
set dwell 0.6e-9
set cells 4

# emf amplitude of a 50 ohm source for a drive in dBm
proc emf {dbm} {
    return [expr {2.0 * sqrt(2 * 50 * 1e-3 * pow(10, $dbm / 10.0))}]
}

proc fixture {test_en clock drive} {
    return [string map [list @TEST_EN@ $test_en @CLOCK@ $clock @DRIVE@ $drive] {
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iiref vcc iref 100u
vclk clks 0 @CLOCK@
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

set running_clock "pulse(0 {vddl} 1n 50p 50p 2.45n 5n)"

# STEPPED DRIVE
# The clock is held low here: with test_en low the controller does not bear on the gain.
# Each step ramps over 80 ps, because an abrupt step past compression stalls the HBT model.
set points {}
set t 0.0
foreach level $levels {
    lappend points [format %.4g $t] [format %.6g [emf $level]]
    set t [expr {$t + $dwell}]
    lappend points [format %.4g [expr {$t - 80e-12}]] [format %.6g [emf $level]]
}
set stop [expr {[llength $levels] * $dwell}]
set drive "bsrc src 0 v = pwl(time, [join $points {, }]) * sin(6.283185307*$frequency*time)"
write_deck stepped "KOBRA swing, stepped 20 GHz drive" "[fixture 0 0 $drive]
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

# OPERATING POINT
write_deck swing_dc "KOBRA swing, operating point" "[fixture 0 $running_clock {vrf src 0 0}]
.control
tran 1p 10p
[join [dc_lines $cells] "\n"]
.endc"
lassign [dc_figures [run_deck swing_dc] $cells] min0 max0 min1 max1 min2 max2
foreach device {0 1 2} low [list $min0 $min1 $min2] high [list $max0 $max1 $max2] {
    puts [format "vce_dc_q%d_min_v = %.4f" $device $low]
    puts [format "vce_dc_q%d_max_v = %.4f" $device $high]
}

# FULL SWING
# The 2 GHz tone has the same drive as the 20 GHz one. Each run skips its first
# nanosecond, in which the Q0 base bias settles to the drive.
set worst -1e9
set stack_worst {}
foreach {tone name stop} {20e9 20g 3n 2e9 2g 4n} {
    foreach {state level} [list low 0 high {{vddl}}] {
        set drive "vrf src 0 dc 0 sin(0 [format %.6g [emf $in1db]] $tone)"
        write_deck swing_${name}_$state "KOBRA swing at 1 dB compression, [expr {$tone / 1e9}] GHz, test_en $state" "[fixture $level $running_clock $drive]
.control
tran 1p $stop 1n 2.5p
[join [stack_lines $cells] "\n"]
.endc
.include [file join [pwd] build bench hbt_top.inc]"
        set log [run_deck swing_${name}_$state]
        set value [log_figure $log vce_max_v]
        puts [format "vce_max_%s_%s_v = %.4f" $name $state $value]
        set worst [expr {max($worst, $value)}]
        set figures [stack_figures $log $cells]
        if {$stack_worst eq "" || [lindex $figures 0] > [lindex $stack_worst 0]} {
            set stack_worst $figures
        }
    }
}
lassign $stack_worst sum share0 share1 share2 spread
puts [format "stack_sum_v = %.4f" $sum]
puts [format "stack_q0_v = %.4f" $share0]
puts [format "stack_q1_v = %.4f" $share1]
puts [format "stack_q2_v = %.4f" $share2]
puts [format "stack_spread_v = %.4f" $spread]
puts [format "vce_max_v = %.4f" $worst]
