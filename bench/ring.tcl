# Ringing after an edge, from a wrdata table of the kick bench. Each window
# is detrended by a least-squares parabola, so the slow settling of the bias
# and the supply decoupling does not count as ringing, and its peak-to-peak
# span is taken. The decay ratio is the late span over the early one.
source [file join [file dirname [info script]] tone.tcl]

namespace eval ring {
    variable early {20e-12 120e-12}   ;# windows after the edge
    variable late {320e-12 420e-12}
    variable floor 0.01               ;# least early span, as a share of the kick
}

# peak-to-peak span about the least-squares parabola through a window; ringing
# of two or more periods a window is left in the residual
proc ring::detrended_span {times values t0 t1} {
    set samples [window $times $values $t0 $t1]
    set span [expr {$t1 - $t0}]
    for {set i 0} {$i < 5} {incr i} {set moment($i) 0.0}
    for {set i 0} {$i < 3} {incr i} {set right($i) 0.0}
    foreach {t v} $samples {
        set x [expr {2.0 * ($t - $t0) / $span - 1.0}]
        for {set i 0} {$i < 5} {incr i} {
            set moment($i) [expr {$moment($i) + $x ** $i}]
        }
        for {set i 0} {$i < 3} {incr i} {
            set right($i) [expr {$right($i) + $v * $x ** $i}]
        }
    }

    # normal equations by Cramer's rule
    set rows {}
    for {set i 0} {$i < 3} {incr i} {
        lappend rows [list $moment($i) $moment([expr {$i + 1}]) $moment([expr {$i + 2}])]
    }
    set determinant [determinant3 $rows]
    if {abs($determinant) < 1e-12 * $moment(0) ** 3} {
        error "window $t0 to $t1 has too little spread in time"
    }
    set coefficients {}
    for {set k 0} {$k < 3} {incr k} {
        set replaced {}
        for {set i 0} {$i < 3} {incr i} {
            lappend replaced [lreplace [lindex $rows $i] $k $k $right($i)]
        }
        lappend coefficients [expr {[determinant3 $replaced] / $determinant}]
    }
    lassign $coefficients a b c

    set low ""
    set high ""
    foreach {t v} $samples {
        set x [expr {2.0 * ($t - $t0) / $span - 1.0}]
        set residual [expr {$v - $a - $b * $x - $c * $x * $x}]
        if {$low eq "" || $residual < $low} {set low $residual}
        if {$high eq "" || $residual > $high} {set high $residual}
    }
    return [expr {$high - $low}]
}

proc ring::determinant3 {rows} {
    lassign $rows r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# late span over early span after an edge at edge_at; a node that hardly
# rings early is held to a floor of the kick, so its noise cannot pass as decay
proc ring::decay_ratio {times values edge_at kick} {
    variable early
    variable late
    variable floor
    if {![string is double -strict $kick] || $kick <= 0} {
        error "kick $kick must be a positive amplitude"
    }
    lassign $early e0 e1
    lassign $late l0 l1
    set first [detrended_span $times $values [expr {$edge_at + $e0}] [expr {$edge_at + $e1}]]
    set last [detrended_span $times $values [expr {$edge_at + $l0}] [expr {$edge_at + $l1}]]
    return [expr {$last / max($first, $floor * $kick)}]
}

# worst ratio over every column but time, for each edge; returns the ratio
# with the column and the edge time that gave it
proc ring::worst {data edges kick} {
    set times [column $data time]
    set worst ""
    foreach name [dict keys $data] {
        if {$name eq "time"} {
            continue
        }
        foreach edge $edges {
            set ratio [decay_ratio $times [dict get $data $name] $edge $kick]
            if {$worst eq "" || $ratio > [lindex $worst 0]} {
                set worst [list $ratio $name $edge]
            }
        }
    }
    if {$worst eq ""} {
        error "no node columns in the table"
    }
    return $worst
}
