# Mute bench: S-parameters from 1 to 60 GHz with test_en low, then with
# test_en high and the mute net forced low and high. The self-test compares
# its code with S21 taken with test_en low, while the tone-on sample of each
# decision is taken with test_en high and mute low, so those two must agree.
set here [file dirname [info script]]
source [file join $here rundeck.tcl]
source [file join $here sparam.tcl]

# S21 at 5 GHz and the largest S11 and S22 of each state, and the S21 shift
# of the test states from the normal one
proc mute_figures {normal forced_low forced_high} {
    set figures {}
    foreach {state path} [list normal $normal low $forced_low high $forced_high] {
        set rows [sparam::read_table $path]
        set s21($state) [sparam::s21_db_at $rows 5e9]
        lappend figures s11_max_${state}_db [sparam::largest_db $rows 1 1e9 60e9]
        lappend figures s22_max_${state}_db [sparam::largest_db $rows 4 1e9 60e9]
    }
    lappend figures s21_5g_db $s21(normal)
    lappend figures mute_low_shift_db [expr {abs($s21(low) - $s21(normal))}]
    lappend figures mute_high_shift_db [expr {$s21(high) - $s21(normal)}]
    return $figures
}

proc fixture {test_en force} {
    return [string map [list @TEST_EN@ $test_en @FORCE@ $force] {
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iiref vcc iref 100u
vclk clk 0 0
vrst rst_n 0 {vddl}
vten test_en 0 @TEST_EN@
csdo sdo 0 10f
cdone done 0 10f
xdut rfin rfout vcc vddl 0 iref clk rst_n test_en sdo done kobra_top
@FORCE@
cbin p1 rfin 10n
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
lbout vcc rfout 10u
cbout p2 rfout 10n
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
}]
}

if {[info exists argv0] && [file tail $argv0] eq "mute.tcl"} {
    # the forcing source overrides the controller's kit inverter on the mute net
    set paths {}
    foreach {state test_en force} {
        normal 0 {}
        low {{vddl}} {vforce xdut.mute 0 0}
        high {{vddl}} {vforce xdut.mute 0 {vddl}}
    } {
        write_deck mute_$state "KOBRA S-parameters, mute state $state" "[fixture $test_en $force]
.control
sp dec 20 1e9 70e9
wrdata mute_$state.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc"
        run_deck mute_$state
        lappend paths [file join $env(SIGNOFF_DIR) mute_$state.txt]
    }
    foreach {name value} [mute_figures {*}$paths] {
        puts [format "%s = %.4g" $name $value]
    }
}
