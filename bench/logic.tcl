#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Compile and run one bench, and return the count that it prints last
# Any compile error, crash or missing count stops the script with a non-zero exit.
proc run_bench {top figure} {
    global root work
    set sources [list [file join $root rtl kobra_ctrl.sv] [file join $root tests logic $top.sv]]
    set image [file join $work $top.vvp]
    set log [file join $work $top.log]

    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} message]} {
        puts stderr "$top does not compile:\n$message"
        exit 1
    }
    if {[catch {exec vvp -n $image >$log 2>@1} message]} {
        puts stderr "$top did not run to its end: $message (log in $log)"
        exit 1
    }

    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^(FAIL|UNKNOWN)} $line]} {
            puts stderr $line
        }
    }
    if {![regexp -line "^$figure = (\\d+)\$" $text -> count]} {
        puts stderr "$top printed no $figure (log in $log)"
        exit 1
    }
    return $count
}

# BENCHES
set failures [run_bench tb_kobra_ctrl failures]
set unknowns [run_bench tb_reset reset_unknowns]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
