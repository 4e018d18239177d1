# Input and output levels where stepped-drive gains first fall 1 dB below a reference.
# levels: drive in dBm, ascending; gains: gain in dB at each level.
proc one_db_crossing {levels gains reference} {
    if {[llength $levels] != [llength $gains]} {
        error "need a gain at each level"
    }
    set target [expr {$reference - 1.0}]
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        if {$g1 <= $target && $g0 > $target} {
            set p0 [lindex $levels [expr {$i - 1}]]
            set p1 [lindex $levels $i]
            set level [expr {$p0 + ($p1 - $p0) * ($g0 - $target) / ($g0 - $g1)}]
            return [list $level [expr {$level + $target}]]
        }
    }
    error "no 1 dB compression up to [lindex $levels end] dBm"
}

# Input level of the 1 dB compression point from stepped-drive gains.
# The reference is the mean gain of the first three levels.
proc compression_point {levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 4} {
        error "need four or more levels, each with a gain"
    }
    set reference [expr {([lindex $gains 0] + [lindex $gains 1] + [lindex $gains 2]) / 3.0}]
    return [concat [one_db_crossing $levels $gains $reference] $reference]
}

# Gain at each level of a drive that rises exponentially from the level first,
# read over eight periods centred where the drive passes the level.
# data: a table of time, v(src) (the source EMF) and v(pl) (the 50 ohm load).
proc ramp_gains {data levels first seconds_per_db frequency} {
    set time [column $data time]
    set gains {}
    foreach level $levels {
        set centre [expr {($level - $first) * $seconds_per_db}]
        set t0 [expr {$centre - 4.0 / $frequency}]
        set t1 [expr {$centre + 4.0 / $frequency}]
        set incident [expr {[tone_amplitude $time [column $data v(src)] $frequency $t0 $t1] / 2}]
        set output [tone_amplitude $time [column $data v(pl)] $frequency $t0 $t1]
        lappend gains [db20 [expr {$output / $incident}]]
    }
    return $gains
}
