package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench step.tcl]
set cases [file join [file dirname [info script]] cases]

proc case_overshoot {name} {
    set data [read_table [file join $::cases $name]]
    format %.1f [overshoot_pct [column $data time] [column $data v(e0)] 2e-9 30e-9 40e-9]
}

test step-1 {ringing step up} {case_overshoot step_ring_up.txt} 23.4
test step-2 {the same ringing on a step down} {case_overshoot step_ring_down.txt} 23.4
test step-3 {a first-order step has none} {case_overshoot step_plain.txt} 0.0

test step-4 {a flat record fails} -body {
    set times [lmap step [lrepeat 41 0] {expr {[incr count] * 0.5e-9 - 0.5e-9}}]
    overshoot_pct $times [lrepeat 41 1.0] 2e-9 15e-9 20e-9
} -returnCodes error -match glob -result {no step*}

cleanupTests
