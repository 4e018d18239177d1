# Input level of the 1 dB compression point from stepped-drive gains.
# levels: drive in dBm, ascending; gains: gain in dB at each level.
# The reference is the mean gain of the first three levels.
proc compression_point {levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 4} {
        error "need four or more levels, each with a gain"
    }
    set reference [expr {([lindex $gains 0] + [lindex $gains 1] + [lindex $gains 2]) / 3.0}]
    set target [expr {$reference - 1.0}]
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        if {$g1 <= $target && $g0 > $target} {
            set p0 [lindex $levels [expr {$i - 1}]]
            set p1 [lindex $levels $i]
            set level [expr {$p0 + ($p1 - $p0) * ($g0 - $target) / ($g0 - $g1)}]
            return [list $level [expr {$level + $target}] $reference]
        }
    }
    error "no 1 dB compression up to [lindex $levels end] dBm"
}
