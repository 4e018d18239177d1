# Overshoot of a step response, in percent of the step, from the bias bench's
# table: the level before the step, the final level and the extreme between.
source [file join [file dirname [info script]] tone.tcl]

proc overshoot_pct {times values step_at settle_from end} {
    set before [mean_value $times $values [expr {$step_at - 1e-9}] $step_at]
    set after [mean_value $times $values $settle_from $end]
    set step [expr {$after - $before}]
    if {abs($step) < 1e-6 * max(abs($before), 1e-12)} {
        error "no step between $before and $after"
    }
    set peak 0.0
    foreach {t v} [window $times $values $step_at $end] {
        set excess [expr {($v - $after) / $step}]
        if {$excess > $peak} {
            set peak $excess
        }
    }
    return [expr {100.0 * $peak}]
}

if {[info exists argv0] && [file tail $argv0] eq "step.tcl"} {
    set data [read_table [file join $env(SIGNOFF_DIR) bias.txt]]
    set column [lindex [dict keys $data] 1]
    set figure [overshoot_pct [column $data time] [column $data $column] 2e-9 30e-9 40e-9]
    puts [format "overshoot_pct = %.3f" $figure]
}
