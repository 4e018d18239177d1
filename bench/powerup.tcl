# Power-up bench: the whole circuit with its supplies ramped in both orders,
# printing the largest voltage on any sg13_lv terminal. Each order is a deck
# of its own because d_cosim does not survive a second analysis.
set here [file dirname [info script]]
source [file join $here rundeck.tcl]

# the first supply ramps over 1 us from 0.1 us, the second from 2 us
proc fixture {first} {
    if {$first eq "vcc"} {
        set ramps "vcc vcc 0 pwl(0 0 0.1u 0 1.1u {vdd})\nvddl vddl 0 pwl(0 0 2u 0 3u {vddl})"
    } else {
        set ramps "vddl vddl 0 pwl(0 0 0.1u 0 1.1u {vddl})\nvcc vcc 0 pwl(0 0 2u 0 3u {vdd})"
    }
    return [string map [list @RAMPS@ $ramps] {
@RAMPS@
iiref vcc iref 100u
vclk clks 0 0
rclk clks clk 50
vrst rst_n 0 0
vten test_en 0 0
csdo sdo 0 10f
cdone done 0 10f
xdut rfin rfout vcc vddl 0 iref clk rst_n test_en sdo done kobra_top
rsrc rfin 0 50
lbout vcc rfout 10u
cbout rfout pl 10n
rload pl 0 50
}]
}

set worst -1e9
foreach first {vcc vddl} {
    write_deck powerup_$first "KOBRA power-up, $first first" "[fixture $first]
.control
tran 1n 3.5u 0 2n uic
.endc
.include [file join [pwd] build bench lv_top.inc]"
    set value [log_figure [run_deck powerup_$first] lv_vmax_v]
    puts [format "lv_vmax_%s_first_v = %.4f" $first $value]
    set worst [expr {max($worst, $value)}]
}
puts [format "lv_vmax_v = %.4f" $worst]
