#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}

set corners {typ slow_hot fast_cold slow_cold}

# COUNTS
# The count that a bench's log prints last, as "figure = N"; no log or no count is an error
proc log_count {log figure} {
    if {![file readable $log]} {
        error "no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set counts [regexp -all -line -inline "^$figure = (\\S*)\$" $text]
    if {[llength $counts] == 0} {
        error "$log prints no $figure"
    }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} {
        error "$log prints $figure = $count, not a count"
    }
    return $count
}

# Compile and run one bench, and return its count
# Any compile error, crash or missing count stops the script with a non-zero exit.
proc run_bench {top figure name sources {options {}} {arguments {}}} {
    global root work
    set paths [list [file join $root rtl kobra_ctrl.sv]]
    foreach source $sources {
        lappend paths [file join $root {*}[file split $source]]
    }
    lappend paths [file join $root tests logic $top.sv]
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]

    if {[catch {exec iverilog -g2012 -s $top {*}$options -o $image {*}$paths 2>@1} message]} {
        puts stderr "$name does not compile:\n$message"
        exit 1
    }
    if {[catch {exec vvp -n $image {*}$arguments >$log 2>@1} message]} {
        puts stderr "$name did not run to its end: $message (log in $log)"
        exit 1
    }

    set channel [open $log]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(FAIL|UNKNOWN)} $line]} {
            puts stderr $line
        }
    }
    close $channel
    if {[catch {log_count $log $figure} count]} {
        puts stderr $count
        exit 1
    }
    return $count
}

# BENCHES
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    file mkdir $work
    set failures [run_bench tb_kobra_ctrl failures tb_kobra_ctrl {}]
    set unknowns [run_bench tb_reset reset_unknowns tb_reset {}]

    # The controller with the self-test model, once with each corner's fitted parameters
    foreach corner $corners {
        set fit [file join $root model fit $corner]
        if {![file readable [file join $fit kobra_fit.svh]]} {
            puts stderr "no fitted parameters for $corner in $fit"
            exit 1
        }
        incr failures [run_bench tb_model failures tb_model_$corner {model/kobra_selftest.sv} \
            [list -I $fit] [list +corner=$corner]]
    }

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}
