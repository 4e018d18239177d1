package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench ring.tcl]
set cases [file join [file dirname [info script]] cases]

customMatch within {apply {{wanted actual} {
    lassign $wanted expected tolerance
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}}}

# a 50 GHz ring of 10 mV from an edge at 0.1 ns with decay time tau, riding on
# a slow ramp; 300 ps between the windows is 15 whole periods, so the ratio is
# exp(-300 ps / tau) exactly
proc ringing {tau {drift 2e6} {bend 0}} {
    set times {}
    set values {}
    for {set step 0} {$step <= 6000} {incr step} {
        set t [expr {$step * 0.1e-12}]
        set v [expr {$drift * $t + 0.02 * $bend * exp(-$t / 300e-12)}]
        if {$t > 0.1e-9} {
            set v [expr {$v + 0.01 * exp(-($t - 0.1e-9) / $tau) * sin(2 * acos(-1) * 50e9 * ($t - 0.1e-9))}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test ring-1 {a decaying ring gives exp(-3) for tau 100 ps} -body {
    lassign [ringing 100e-12] times values
    ring::decay_ratio $times $values 0.1e-9 0.02
} -match within -result {0.04979 0.0005}

test ring-2 {a growing ring gives exp(3)} -body {
    lassign [ringing -100e-12] times values
    ring::decay_ratio $times $values 0.1e-9 0.02
} -match within -result {20.09 0.2}

test ring-3 {the ramp is not counted as ringing} -body {
    lassign [ringing 100e-12 0] times flat
    lassign [ringing 100e-12 5e7] times steep
    expr {abs([ring::decay_ratio $times $flat 0.1e-9 0.02] - [ring::decay_ratio $times $steep 0.1e-9 0.02])}
} -match within -result {0 1e-6}

test ring-3b {slow settling with a 300 ps time constant is not counted either} -body {
    lassign [ringing 100e-12 0] times plain
    lassign [ringing 100e-12 0 1] times settling
    expr {abs([ring::decay_ratio $times $plain 0.1e-9 0.02] - [ring::decay_ratio $times $settling 0.1e-9 0.02])}
} -match within -result {0 0.003}

test ring-4 {a node that does not ring gives zero} -body {
    lassign [ringing 100e-12] times values
    ring::decay_ratio $times [lmap t $times {expr {1.5 + 1e6 * $t}}] 0.1e-9 0.02
} -match within -result {0 1e-9}

test ring-5 {the worst node is found in either column order} -body {
    lassign [ringing 100e-12] times fast
    lassign [ringing 200e-12] times slow
    set first [ring::worst [dict create time $times v(a) $fast v(b) $slow] {0.1e-9} 0.02]
    set second [ring::worst [dict create time $times v(a) $slow v(b) $fast] {0.1e-9} 0.02]
    list [format %.3f [lindex $first 0]] [lindex $first 1] [format %.3f [lindex $second 0]] [lindex $second 1]
} -result {0.223 v(b) 0.223 v(a)}

test ring-6 {the worst edge is found among several} -body {
    lassign [ringing 100e-12] times values
    lindex [ring::worst [dict create time $times v(a) $values] {0.1e-9 0.11e-9} 0.02] 0
} -match within -result {0.04979 0.0005}

test ring-7 {a table that ends before the late window fails} -body {
    lassign [ringing 100e-12] times values
    ring::decay_ratio [lrange $times 0 4000] [lrange $values 0 4000] 0.1e-9 0.02
} -returnCodes error -match glob -result {*outside the table*}

test ring-8 {a kick of zero fails} -body {
    lassign [ringing 100e-12] times values
    ring::decay_ratio $times $values 0.1e-9 0
} -returnCodes error -match glob -result {*positive amplitude*}

test ring-9 {a garbled kick table fails} -body {
    read_table [file join $cases kick_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test ring-10 {a NaN written by the simulator fails} -body {
    lassign [ringing 100e-12] times values
    lset values 2000 nan
    ring::decay_ratio $times $values 0.1e-9 0.02
} -returnCodes error -match glob -result {*non-numeric*}

test ring-11 {a table with time alone fails} -body {
    ring::worst [dict create time {0 1e-12 2e-12}] {0.1e-9} 0.02
} -returnCodes error -match glob -result {no node columns*}

cleanupTests
