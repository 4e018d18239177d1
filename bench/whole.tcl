# Figures of the whole bench from whole.txt in the run folder: gain of the
# 10 GHz tone and the supply power with test mode off.
source [file join [file dirname [info script]] tone.tcl]

proc whole_figures {path} {
    set data [read_table $path]
    set time [column $data time]

    # gain over 50 periods once the bench tees have settled
    set incident [expr {[tone_amplitude $time [column $data v(src)] 10e9 5e-9 10e-9] / 2}]
    set output [tone_amplitude $time [column $data v(pl)] 10e9 5e-9 10e-9]

    # power over one clock period, test_en low
    set power 0.0
    foreach supply {vcc vddl} {
        set volts [mean_value $time [column $data v($supply)] 5e-9 10e-9]
        set amps [mean_value $time [column $data i($supply)] 5e-9 10e-9]
        set power [expr {$power - $volts * $amps}]
    }
    return [list gain_10g_db [db20 [expr {$output / $incident}]] pdc_mw [expr {1e3 * $power}]]
}

if {[info exists argv0] && [file tail $argv0] eq "whole.tcl"} {
    foreach {name value} [whole_figures [file join $env(SIGNOFF_DIR) whole.txt]] {
        puts [format "%s = %.4g" $name $value]
    }
}
