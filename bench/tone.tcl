# Tone and mean measurements on ngspice wrdata tables written with
# wr_singlescale and wr_vecnames: a header line, then time and one column a vector.

proc read_table {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "$path: too few lines"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "$path:$number: $columns columns expected"
        }
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                error "$path:$number: not a number: $word"
            }
            dict lappend data $name $word
        }
    }
    return $data
}

proc column {data name} {
    if {![dict exists $data $name]} {
        error "no column $name (have [dict keys $data])"
    }
    return [dict get $data $name]
}

# samples of one column inside a window, with both ends interpolated
proc window {times values t0 t1} {
    if {$t1 <= $t0} {
        error "empty window $t0 to $t1"
    }
    if {[lindex $times 0] > $t0 || [lindex $times end] < $t1} {
        error "window $t0 to $t1 lies outside the table"
    }
    set inside {}
    set previous {}
    foreach t $times v $values {
        if {$previous ne ""} {
            lassign $previous tp vp
            foreach edge [list $t0 $t1] {
                if {$tp < $edge && $t > $edge} {
                    lappend inside $edge [expr {$vp + ($v - $vp) * ($edge - $tp) / ($t - $tp)}]
                }
            }
        }
        if {$t >= $t0 && $t <= $t1} {
            lappend inside $t $v
        }
        set previous [list $t $v]
    }
    if {[llength $inside] < 6} {
        error "too few samples between $t0 and $t1"
    }
    return $inside
}

# amplitude of the component at freq, over a window of whole periods
proc tone_amplitude {times values freq t0 t1} {
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $freq}]
    set sumCos 0.0
    set sumSin 0.0
    set previous {}
    foreach {t v} [window $times $values $t0 $t1] {
        set c [expr {$v * cos($w * $t)}]
        set s [expr {$v * sin($w * $t)}]
        if {$previous ne ""} {
            lassign $previous tp cp sp
            set dt [expr {$t - $tp}]
            set sumCos [expr {$sumCos + 0.5 * ($c + $cp) * $dt}]
            set sumSin [expr {$sumSin + 0.5 * ($s + $sp) * $dt}]
        }
        set previous [list $t $c $s]
    }
    set span [expr {$t1 - $t0}]
    return [expr {2.0 / $span * hypot($sumCos, $sumSin)}]
}

proc mean_value {times values t0 t1} {
    set sum 0.0
    set previous {}
    foreach {t v} [window $times $values $t0 $t1] {
        if {$previous ne ""} {
            lassign $previous tp vp
            set sum [expr {$sum + 0.5 * ($v + $vp) * ($t - $tp)}]
        }
        set previous [list $t $v]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

proc db20 {ratio} {
    if {$ratio <= 0} {
        error "ratio $ratio has no decibel value"
    }
    return [expr {20.0 * log10($ratio)}]
}
