package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench stack.tcl]

proc echoes {pairs} {
    set text "ngspice header\n"
    foreach {name value} $pairs {
        append text "$name = $value\n"
    }
    return $text
}

# STACK AT FULL SWING
# cell 1: sum 4.20, Vce 1.50 1.40 1.30 (spread 0.20); cell 2: sum 4.30, Vce 1.35 1.45 1.45 (spread 0.10)
set two_cells [echoes {sum_1 4.20 q0_1 1.50 q1_1 1.40 q2_1 1.30 sum_2 4.30 q0_2 1.35 q1_2 1.45 q2_2 1.45}]

test stack-1 {largest sum, largest Vce of each device, widest spread} {
    lmap value [stack_figures $two_cells 2] {format %.2f $value}
} {4.30 1.50 1.45 1.45 0.20}

test stack-2 {cells in the other order give the same figures} {
    set swapped [echoes {sum_2 4.20 q0_2 1.50 q1_2 1.40 q2_2 1.30 sum_1 4.30 q0_1 1.35 q1_1 1.45 q2_1 1.45}]
    lmap value [stack_figures $swapped 2] {format %.2f $value}
} {4.30 1.50 1.45 1.45 0.20}

test stack-3 {a missing cell fails} -body {
    stack_figures $two_cells 3
} -returnCodes error -result {no value sum_3 in the log}

test stack-4 {a garbled value fails} -body {
    stack_figures [echoes {sum_1 4.2 q0_1 1.5 q1_1 nan q2_1 1.3}] 1
} -returnCodes error -result {no value q1_1 in the log}

test stack-5 {lines measure every cell} {
    set lines [stack_lines 4]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} {32 {let sum_1 = vecmax(v(xdut.o1) - v(xdut.xcore.x1_e0))} {echo "q2_4 = $&q2_4"}}

# DC VCE
test dc-1 {least and largest DC Vce of each device} {
    set text [echoes {dc0_1 1.10 dc1_1 1.20 dc2_1 1.30 dc0_2 1.05 dc1_2 1.25 dc2_2 1.28}]
    lmap value [dc_figures $text 2] {format %.2f $value}
} {1.05 1.10 1.20 1.25 1.28 1.30}

test dc-2 {a missing device fails} -body {
    dc_figures [echoes {dc0_1 1.10 dc1_1 1.20}] 1
} -returnCodes error -result {no value dc2_1 in the log}

test dc-3 {lines read the operating point}  {
    lindex [dc_lines 2] 6
} {let dc0_2 = v(xdut.c0_2)[0] - v(xdut.xcore.x2_e0)[0]}

test dc-4 {no cells is an error} -body {
    dc_lines 0
} -returnCodes error -result {no cells to measure}

cleanupTests
