#!/usr/bin/env tclsh

namespace eval sdo_code {
    namespace export decode
}

# READ WAVEFORMS
# wrdata of v(clk) v(sdo) v(done) gives time-value pairs, so a row holds six numbers
# (or four when wr_singlescale is set). Anything else is an error.
proc sdo_code::read_waves {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set time {}
    set clk {}
    set sdo {}
    set done {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 0
    foreach line [split $text \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path line $row: '$field' is not a number"
            }
        }
        switch [llength $fields] {
            6 {
                lassign $fields t0 v_clk t1 v_sdo t2 v_done
                if {$t0 != $t1 || $t0 != $t2} {
                    error "$path line $row: the three vectors have different times"
                }
            }
            4 {
                lassign $fields t0 v_clk v_sdo v_done
            }
            default {
                error "$path line $row: [llength $fields] columns, not the six of time, clk, sdo and done"
            }
        }
        if {[llength $time] > 0 && $t0 < [lindex $time end]} {
            error "$path line $row: time runs backwards"
        }
        lappend time $t0
        lappend clk $v_clk
        lappend sdo $v_sdo
        lappend done $v_done
    }
    if {[llength $time] < 2} {
        error "$path holds no waveform"
    }
    return [list $time $clk $sdo $done]
}

# Times at which a waveform crosses the threshold upwards, interpolated between samples
proc sdo_code::rising {time wave threshold} {
    set found {}
    for {set k 1} {$k < [llength $time]} {incr k} {
        set before [lindex $wave [expr {$k - 1}]]
        set after [lindex $wave $k]
        if {$before < $threshold && $after >= $threshold} {
            set t0 [lindex $time [expr {$k - 1}]]
            set t1 [lindex $time $k]
            lappend found [expr {$t0 + ($t1 - $t0) * ($threshold - $before) / ($after - $before)}]
        }
    }
    return $found
}

proc sdo_code::value_at {time wave at} {
    set k [lsearch -bisect -real $time $at]
    if {$k < 0 || $k >= [llength $time] - 1} {
        return [lindex $wave [expr {max(0, $k)}]]
    }
    set t0 [lindex $time $k]
    set t1 [lindex $time [expr {$k + 1}]]
    set v0 [lindex $wave $k]
    set v1 [lindex $wave [expr {$k + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# DECODE
# The MSB is on sdo when done rises, so the five clock edges after that rise each
# sample the bit that the previous cycle put out, as a receiving flip-flop would.
proc sdo_code::decode {path {threshold 0.6}} {
    lassign [read_waves $path] time clk sdo done

    set done_rise [lindex [rising $time $done $threshold] 0]
    if {$done_rise eq ""} {
        error "done never rises in $path"
    }

    set edges {}
    foreach edge [rising $time $clk $threshold] {
        if {$edge > $done_rise} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 5} {
        error "only [llength $edges] clock edges follow the rise of done in $path"
    }

    set code 0
    foreach edge [lrange $edges 0 4] {
        set bit [expr {[value_at $time $sdo $edge] >= $threshold}]
        set code [expr {($code << 1) | $bit}]
    }
    return $code
}

# MAIN
# As a bench's post script it reads the run folder, and the threshold is half of the corner's vddl.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) ctrl_waves.txt]
    } else {
        puts stderr "usage: sdo_code.tcl WAVEFORM_FILE"
        exit 2
    }
    set vddl 1.2
    if {[info exists env(SIGNOFF_VDDL)]} {
        set vddl $env(SIGNOFF_VDDL)
    }
    if {[catch {sdo_code::decode $path [expr {$vddl / 2.0}]} code]} {
        puts stderr "sdo_code: $code"
        exit 1
    }
    puts "code = $code"
}
