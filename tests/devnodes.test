package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench devnodes.tcl]
set case [file join [file dirname [info script]] cases lv_netlist.spice]

test devnodes-1 {lv nets through two levels, HBT-only nets left out} {
    lv_nets "xdut a y h vl 0 outer" [list $case]
} {a vl xdut.mid y}

test devnodes-2 {ports map to the bench's own nets} {
    lv_nets "xtop in2 out2 hv2 vdd2 0 outer" [list $case]
} {in2 out2 vdd2 xtop.mid}

test devnodes-3 {collector and emitter of every HBT, at both levels} {
    hbt_pairs "xdut a y h vl 0 outer" [list $case]
} {{h 0} {xdut.xi1.c 0} {xdut.xi2.c 0}}

test devnodes-4 {a wrong node count fails} -body {
    lv_nets "xdut a y 0 outer" [list $case]
} -returnCodes error -match glob -result {*3 nodes for the 5 ports*}

test devnodes-5 {a missing top cell fails} -body {
    lv_nets "xdut a y h vl 0 nokit_top" [list $case]
} -returnCodes error -match glob -result {*not in the netlists*}

test devnodes-6 {a missing file fails} -body {
    lv_nets "xdut a y h vl 0 outer" [list [file join [file dirname $case] absent.spice]]
} -returnCodes error -match glob -result {*couldn't open*}

test devnodes-7 {a cell with no such device fails} -body {
    lv_nets "xdut a b 0 bjtonly" [list $case]
} -returnCodes error -result {no lv device found below xdut}

test devnodes-8 {nothing to measure fails} -body {
    control_lines lv_vmax_v {}
} -returnCodes error -result {nothing to measure for lv_vmax_v}

test devnodes-9 {a pair is measured as a difference, a net against ground} {
    set lines [control_lines vce_max_v {{c e} n1}]
    list [llength $lines] [lindex $lines 2] [lindex $lines 6] [lindex $lines end-1]
} {12 {let dev_v = vecmax(v(c) - v(e))} {let dev_v = vecmax(v(n1))} {echo "vce_max_v = $&vce_max_v"}}

test devnodes-10 {ground is never saved} {
    save_line {{c 0} {d c}}
} {.save v(c) v(d)}

cleanupTests
