# A value echoed as "name = number"; nan and inf are refused
proc echoed {text name} {
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    if {![regexp -line "^$name = ($number)\\s*\$" $text -> value]} {
        error "no value $name in the log"
    }
    return $value
}

# ngspice lines that echo, for each cell K, the largest V(out) - V(e0) as sum_K
# and the largest Vce of Q0, Q1 and Q2 as q0_K, q1_K and q2_K
proc stack_lines {cells} {
    if {$cells < 1} {
        error "no cells to measure"
    }
    set out {}
    for {set k 1} {$k <= $cells} {incr k} {
        # Q0's emitter as the extracted core names it
        set e0 "v(xdut.xcore.x${k}_e0)"
        lappend out \
            "let sum_$k = vecmax(v(xdut.o$k) - $e0)" \
            "let q0_$k = vecmax(v(xdut.c0_$k) - $e0)" \
            "let q1_$k = vecmax(v(xdut.c1_$k) - v(xdut.e1_$k))" \
            "let q2_$k = vecmax(v(xdut.o$k) - v(xdut.e2_$k))"
        foreach name {sum q0 q1 q2} {
            lappend out "echo \"${name}_$k = \$&${name}_$k\""
        }
    }
    return $out
}

# Reads the echoed values of a log. Returns the largest stack sum, the largest
# Vce of each device over the cells, and the widest spread of the three Vce
# within one cell.
proc stack_figures {text cells} {
    set sum -1e9
    set shares {-1e9 -1e9 -1e9}
    set spread 0.0
    for {set k 1} {$k <= $cells} {incr k} {
        set cell_sum [echoed $text sum_$k]
        set q0 [echoed $text q0_$k]
        set q1 [echoed $text q1_$k]
        set q2 [echoed $text q2_$k]
        set sum [expr {max($sum, $cell_sum)}]
        set index 0
        foreach q [list $q0 $q1 $q2] {
            lset shares $index [expr {max([lindex $shares $index], $q)}]
            incr index
        }
        set spread [expr {max($spread, max($q0, $q1, $q2) - min($q0, $q1, $q2))}]
    }
    return [list $sum {*}$shares $spread]
}

# ngspice lines that echo the DC Vce of Q0, Q1 and Q2 of each cell, taken at
# the first point of a transient, which is its operating point
proc dc_lines {cells} {
    if {$cells < 1} {
        error "no cells to measure"
    }
    set out {}
    for {set k 1} {$k <= $cells} {incr k} {
        lappend out \
            "let dc0_$k = v(xdut.c0_$k)\[0\] - v(xdut.xcore.x${k}_e0)\[0\]" \
            "let dc1_$k = v(xdut.c1_$k)\[0\] - v(xdut.e1_$k)\[0\]" \
            "let dc2_$k = v(xdut.o$k)\[0\] - v(xdut.e2_$k)\[0\]"
        foreach name {dc0 dc1 dc2} {
            lappend out "echo \"${name}_$k = \$&${name}_$k\""
        }
    }
    return $out
}

# Least and largest DC Vce of each device over the cells: {min0 max0 min1 max1 min2 max2}
proc dc_figures {text cells} {
    set result {}
    foreach device {0 1 2} {
        set low 1e9
        set high -1e9
        for {set k 1} {$k <= $cells} {incr k} {
            set value [echoed $text dc${device}_$k]
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
        lappend result $low $high
    }
    return $result
}
