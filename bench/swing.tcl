# Swing bench: finds the 20 GHz drive of 1 dB compression on a ramped
# drive, then runs that drive at 20 GHz and at 2 GHz with test_en low and
# high and prints the largest collector-emitter voltage of every HBT in the
# IP, the stack sum and the Vce of each stacked device.
set here [file dirname [info script]]
source [file join $here tone.tcl]
source [file join $here compress.tcl]
source [file join $here rundeck.tcl]
source [file join $here stack.tcl]

set frequency 20e9
set levels {-20 -16 -12 -8 -6 -5 -4 -3.5 -3 -2.5 -2}
set first -21
set seconds_per_db 0.3e-9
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

# RAMPED DRIVE
# The drive rises smoothly by 1 dB every 0.3 ns, and the gain at a level is read
# over the 8 periods centred where the drive passes that level. A stepped drive
# puts breakpoints into the run, and at fast_cold the HBT model of the bias
# devices then stalls on a timestep near 1e-24 s.
# The clock is held low here: with test_en low the controller does not bear on the gain.
# The ramp starts 1 dB below the first level, which leaves the first window
# 0.1 ns clear of the start.
set stop [expr {([lindex $levels end] - $first) * $seconds_per_db + 4.5 / $frequency}]
set growth [expr {log(10.0) / 20.0 / $seconds_per_db}]
set drive "bsrc src 0 v = [format %.6g [emf $first]] * exp([format %.6g $growth] * time) * sin(6.283185307*$frequency*time)"
write_deck ramped "KOBRA swing, ramped 20 GHz drive" "[fixture 0 0 $drive]
.save v(src) v(pl)
.control
tran 1p [format %.4g $stop] 0 2.5p
set wr_singlescale
set wr_vecnames
wrdata ramped.txt v(src) v(pl)
.endc"
run_deck ramped
set data [read_table [file join $env(SIGNOFF_DIR) ramped.txt]]
set gains [ramp_gains $data $levels $first $seconds_per_db $frequency]
lassign [compression_point $levels $gains] in1db out1db gain
puts [format "swing_gain_20g_db = %.3f" $gain]
puts [format "swing_ip1db_20g_dbm = %.3f" $in1db]
puts [format "swing_op1db_20g_dbm = %.3f" $out1db]

# OPERATING POINT
# A transient with a 1 ps step from this point stalls at fast_cold, 85 C, so the step is 10 ps.
write_deck swing_dc "KOBRA swing, operating point" "[fixture 0 $running_clock {vrf src 0 0}]
.control
tran 10p 200p
[join [dc_lines $cells] "\n"]
.endc"
lassign [dc_figures [run_deck swing_dc] $cells] min0 max0 min1 max1 min2 max2
foreach device {0 1 2} low [list $min0 $min1 $min2] high [list $max0 $max1 $max2] {
    puts [format "vce_dc_q%d_min_v = %.4f" $device $low]
    puts [format "vce_dc_q%d_max_v = %.4f" $device $high]
}
puts [format "vce_dc_min_v = %.4f" [expr {min($min0, $min1, $min2)}]]
puts [format "vce_dc_max_v = %.4f" [expr {max($max0, $max1, $max2)}]]

# FULL SWING
# The 2 GHz tone has the same drive as the 20 GHz one. Each run skips its first
# nanosecond, in which the Q0 base bias settles to the drive. The step limit
# keeps 20 points a period at 20 GHz and 83 at 2 GHz. At 20 GHz the step
# control takes about 0.8 ps, and neither the limit nor trtol may be raised
# there: gear on 2.4 ps with xtrtol of 7 lowered vce_max by 4 mV. The 2 GHz runs
# take 6 ps, because 5 ps stalled at typ and slow_hot with test_en high, and 6 ps
# moved their peaks by 0.3 mV or less. A run that stalls is run again on a
# shorter limit.
set worst -1e9
set stack_sum -1e9
set stack_worst {}
foreach {tone name stop limits} {20e9 20g 3n {2.5p 2.25p} 2e9 2g 4n {6p 5p 4p}} {
    foreach {state level} [list low 0 high {{vddl}}] {
        set drive "vrf src 0 dc 0 sin(0 [format %.6g [emf $in1db]] $tone)"
        run_on_limits swing_${name}_$state "KOBRA swing at 1 dB compression, [expr {$tone / 1e9}] GHz, test_en $state" $limits "[fixture $level $running_clock $drive]
.control
tran 1p $stop 1n @LIMIT@
[join [stack_lines $cells] "\n"]
.endc
.include [file join [pwd] build bench hbt_top.inc]"
        set handle [open [file join $env(SIGNOFF_DIR) swing_${name}_$state.log] r]
        set log [read $handle]
        close $handle
        set value [log_figure $log vce_max_v]
        puts [format "vce_max_%s_%s_v = %.4f" $name $state $value]
        set worst [expr {max($worst, $value)}]
        set figures [stack_figures $log $cells]
        set stack_sum [expr {max($stack_sum, [lindex $figures 0])}]
        if {$stack_worst eq "" || [tcl::mathfunc::max {*}[lrange $figures 1 3]] > [tcl::mathfunc::max {*}[lrange $stack_worst 1 3]]} {
            set stack_worst $figures
        }
    }
}
# the largest stack sum of all runs, and the device figures of the run in
# which a stacked device reached the largest Vce
lassign $stack_worst sum share0 share1 share2 spread
puts [format "stack_sum_v = %.4f" $stack_sum]
puts [format "stack_q0_v = %.4f" $share0]
puts [format "stack_q1_v = %.4f" $share1]
puts [format "stack_q2_v = %.4f" $share2]
puts [format "stack_spread_v = %.4f" $spread]
puts [format "vce_max_v = %.4f" $worst]
