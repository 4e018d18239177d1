source [file join [file dirname [info script]] .. bench compress.tcl]

namespace eval fit {
    variable pi [expr {acos(-1)}]
}

# LEAST SQUARES
# Levenberg-Marquardt on a residual command that takes a parameter list and
# returns a residual list. The Jacobian is taken by forward differences.
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular normal equations"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set top [lindex $matrix $column]
        set lead [lindex $top $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            if {$factor == 0.0} {
                continue
            }
            set line [lindex $matrix $row]
            for {set k $column} {$k <= $size} {incr k} {
                lset line $k [expr {[lindex $line $k] - $factor * [lindex $top $k]}]
            }
            lset matrix $row $line
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc fit::squares {residuals} {
    set sum 0.0
    foreach value $residuals {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

proc fit::levenberg {residual start {iterations 300}} {
    set size [llength $start]
    set params $start
    set current [{*}$residual $params]
    set cost [squares $current]
    set damping 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set columns {}
        foreach index [lsearch -all $params *] {
            set step [expr {1e-6 * max(abs([lindex $params $index]), 1e-3)}]
            set moved $params
            lset moved $index [expr {[lindex $params $index] + $step}]
            lappend columns [lmap a [{*}$residual $moved] b $current {expr {($a - $b) / $step}}]
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < $size} {incr i} {
            set row {}
            for {set j 0} {$j < $size} {incr j} {
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $columns $i] r $current {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < $size} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $damping) + 1e-12}]
            }
            set trial [lmap p $params d [solve $damped $gradient] {expr {$p + $d}}]
            if {[catch {{*}$residual $trial} trial_residuals]} {
                set damping [expr {$damping * 10}]
                continue
            }
            set trial_cost [squares $trial_residuals]
            if {$trial_cost < $cost} {
                set improved [expr {($cost - $trial_cost) > 1e-12 * $cost + 1e-20}]
                set params $trial
                set current $trial_residuals
                set cost $trial_cost
                set damping [expr {max($damping / 10, 1e-9)}]
                break
            }
            set damping [expr {$damping * 10}]
        }
        if {!$improved} {
            break
        }
    }
    return $params
}

# S21 MAGNITUDE
# The same equations as kobra_amp: a first-order high-pass from the coupling,
# a shelf from the bias feed, a shelf from the line loss, the Ce zero, the
# cells' pole and the lines' complex pole pair, referred to S21 at 10 GHz.
namespace eval fit {
    variable s21_names {GAIN_10G_DB LOW_CORNER_GHZ FEED_POLE_GHZ FEED_ZERO_GHZ LOSS_POLE_GHZ LOSS_ZERO_GHZ CE_ZERO_GHZ CELL_POLE_GHZ LINE_PAIR_GHZ LINE_PAIR_Q}
}

proc fit::s21_shape {p hz} {
    set x [expr {$hz / 1e9}]
    set low [expr {($x / [dict get $p LOW_CORNER_GHZ]) ** 2}]
    set feed [expr {(1 + ($x / [dict get $p FEED_ZERO_GHZ]) ** 2) / (1 + ($x / [dict get $p FEED_POLE_GHZ]) ** 2)}]
    set loss [expr {(1 + ($x / [dict get $p LOSS_ZERO_GHZ]) ** 2) / (1 + ($x / [dict get $p LOSS_POLE_GHZ]) ** 2)}]
    set ce [expr {1 + ($x / [dict get $p CE_ZERO_GHZ]) ** 2}]
    set cell [expr {1 + ($x / [dict get $p CELL_POLE_GHZ]) ** 2}]
    set u [expr {$x / [dict get $p LINE_PAIR_GHZ]}]
    set pair [expr {(1 - $u * $u) ** 2 + ($u / [dict get $p LINE_PAIR_Q]) ** 2}]
    return [expr {sqrt($low / (1 + $low) * $feed * $loss * $ce / ($cell * $pair))}]
}

proc fit::s21_db {p hz} {
    return [expr {[dict get $p GAIN_10G_DB] + 20 * log10([s21_shape $p $hz] / [s21_shape $p 10e9])}]
}

# Every parameter but the gain is fitted as its logarithm, so it stays positive.
# A pole or zero that the curve does not need runs off towards infinity, so each
# is held between 1 MHz and 10 THz, where it moves S21 below 200 GHz by less than
# 0.01 dB, and the Q between 0.05 and 100.
proc fit::s21_params {values} {
    variable s21_names
    set p [dict create GAIN_10G_DB [lindex $values 0]]
    foreach name [lrange $s21_names 1 end] value [lrange $values 1 end] {
        lassign [expr {$name eq "LINE_PAIR_Q" ? {0.05 100.0} : {0.001 1e4}}] low high
        dict set p $name [expr {min(max(exp($value), $low), $high)}]
    }
    return $p
}

proc fit::s21_residuals {points values} {
    set p [s21_params $values]
    set result {}
    foreach point $points {
        lassign $point hz db weight
        lappend result [expr {$weight * ([s21_db $p $hz] - $db)}]
    }
    return $result
}

# points: {hz db} pairs, rising. The points from 1 to 70 GHz weigh three
# times the others.
proc fit::s21 {points} {
    if {[llength $points] < 20} {
        error "too few S21 points to fit ([llength $points])"
    }
    set weighted {}
    foreach point $points {
        lassign $point hz db
        if {![string is double -strict $hz] || ![string is double -strict $db] || $hz <= 0} {
            error "S21 point '$point' is not a frequency and a level"
        }
        lappend weighted [list $hz $db [expr {$hz >= 1e9 && $hz <= 70e9 ? 3.0 : 1.0}]]
    }
    set reference [interpolate $points 10e9]
    set start [list $reference [expr {log(0.1)}] [expr {log(0.3)}] [expr {log(0.4)}] \
        [expr {log(10)}] [expr {log(15)}] [expr {log(80)}] [expr {log(60)}] [expr {log(120)}] [expr {log(0.8)}]]
    set best [levenberg [list fit::s21_residuals $weighted] $start]
    return [s21_params $best]
}

# S21 in dB from rows of sparam::read_table, 20 MHz to 110 GHz. The fit
# leaves out the lines' cutoff above, which no tone of the IP reaches.
proc fit::s21_points {rows} {
    set points {}
    foreach row $rows {
        lassign $row hz s11 s21
        if {$hz >= 0.02e9 && $hz <= 110e9} {
            lassign $s21 re im
            lappend points [list $hz [expr {20 * log10(max(hypot($re, $im), 1e-15))}]]
        }
    }
    return $points
}

# dB interpolated linearly in log frequency
proc fit::interpolate {points hz} {
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] f0 v0
        lassign [lindex $points $k] f1 v1
        if {$hz >= $f0 && $hz <= $f1} {
            return [expr {$v0 + ($v1 - $v0) * log($hz / $f0) / log($f1 / $f0)}]
        }
    }
    error "[format %g $hz] Hz lies outside the S21 points"
}

# Largest |model - points| from low to high, at the points
proc fit::worst_error {p points low high} {
    set worst ""
    foreach point $points {
        lassign $point hz db
        if {$hz < $low || $hz > $high} {
            continue
        }
        set error [expr {abs([s21_db $p $hz] - $db)}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    if {$worst eq ""} {
        error "no S21 points from [format %g $low] to [format %g $high] Hz"
    }
    return $worst
}

# COMPRESSION
# Rapp's law on the output amplitude: A = L / (1 + (L / OUTPUT_SAT_V)^(2 p))^(1 / 2 p),
# L the linear output amplitude and p SAT_SMOOTHNESS.
proc fit::rapp_db {gain_db sat smoothness incident} {
    set linear [expr {$incident * 10 ** ($gain_db / 20.0)}]
    return [expr {$gain_db - 10.0 / $smoothness * log10(1 + ($linear / $sat) ** (2 * $smoothness))}]
}

proc fit::incident_v {dbm} {
    return [expr {sqrt(2 * 50 * 1e-3 * 10 ** ($dbm / 10.0))}]
}

proc fit::dbm {amplitude} {
    return [expr {10 * log10($amplitude ** 2 / 100.0 / 1e-3)}]
}

proc fit::rapp_residuals {points values} {
    lassign $values gain_db log_sat log_smoothness
    set result {}
    foreach point $points {
        lassign $point dbm gain
        lappend result [expr {[rapp_db $gain_db [expr {exp($log_sat)}] [expr {exp($log_smoothness)}] [incident_v $dbm]] - $gain}]
    }
    return $result
}

# OUTPUT_SAT_V that puts the law's output 1 dB point at op1db
proc fit::rapp_sat {op1db smoothness} {
    set amplitude [expr {sqrt(100.0 * 1e-3 * 10 ** ($op1db / 10.0)) * 10 ** (1 / 20.0)}]
    return [expr {$amplitude / (10 ** ($smoothness / 10.0) - 1) ** (1.0 / (2 * $smoothness))}]
}

# Input and output 1 dB points of measured gains, referred to the mean gain of
# the first three levels, interpolated linearly between levels
proc fit::one_db_point {points} {
    set reference [expr {([lindex $points 0 1] + [lindex $points 1 1] + [lindex $points 2 1]) / 3.0}]
    set levels [lmap point $points {lindex $point 0}]
    set gains [lmap point $points {lindex $point 1}]
    return [concat $reference [one_db_crossing $levels $gains $reference]]
}

proc fit::rapp_shape_residuals {points gain_db op1db values} {
    set smoothness [expr {exp([lindex $values 0])}]
    return [rapp_residuals $points [list $gain_db [expr {log([rapp_sat $op1db $smoothness])}] [lindex $values 0]]]
}

# points: {input dBm, gain dB}, rising, the first three uncompressed. The law
# keeps the measured small-signal gain and 1 dB point, and SAT_SMOOTHNESS is
# fitted to the whole curve. Returns the gain, OUTPUT_SAT_V and SAT_SMOOTHNESS.
proc fit::rapp {points} {
    if {[llength $points] < 5} {
        error "too few compression points to fit ([llength $points])"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] || ![string is double -strict [lindex $point 1]]} {
            error "compression point '$point' is not a level and a gain"
        }
    }
    lassign [one_db_point $points] gain_db ip1db op1db
    set best [levenberg [list fit::rapp_shape_residuals $points $gain_db $op1db] [list [expr {log(1.0)}]]]
    set smoothness [expr {exp([lindex $best 0])}]
    return [list $gain_db [rapp_sat $op1db $smoothness] $smoothness]
}


# Output 1 dB point of the law in dBm, whatever the gain
proc fit::rapp_op1db {sat smoothness} {
    set linear [expr {$sat * (10 ** ($smoothness / 10.0) - 1) ** (1.0 / (2 * $smoothness))}]
    return [dbm [expr {$linear * 10 ** (-1 / 20.0)}]]
}

# DETECTOR
# out = DET_GAIN_PER_V2 a^2 / (1 + (a / DET_SAT_V)^6)^(1/3). The gain stage
# clips near 0.6 V, so the knee is sharper than a squarer's own, and the
# sixth power holds the law within 2% up to 30 mV where a square misses by 10%.
proc fit::detector_out {gain sat amplitude} {
    return [expr {$gain * $amplitude ** 2 / (1 + ($amplitude / $sat) ** 6) ** (1.0 / 3)}]
}

proc fit::detector_residuals {points values} {
    lassign $values log_gain log_sat
    set result {}
    foreach point $points {
        lassign $point amplitude out
        lappend result [expr {log([detector_out [expr {exp($log_gain)}] [expr {exp($log_sat)}] $amplitude] / $out)}]
    }
    return $result
}

# points: {amplitude, output change}. Returns DET_GAIN_PER_V2 and DET_SAT_V,
# fitted on relative errors.
proc fit::detector {points} {
    if {[llength $points] < 4} {
        error "too few detector points to fit ([llength $points])"
    }
    foreach point $points {
        lassign $point amplitude out
        if {[llength $point] != 2 || ![string is double -strict $amplitude] || ![string is double -strict $out] || $amplitude <= 0 || $out <= 0} {
            error "detector point '$point' is not a positive amplitude and output"
        }
    }
    lassign [lindex $points 0] amplitude out
    set start [list [expr {log($out / $amplitude ** 2)}] [expr {log([lindex $points end 0])}]]
    lassign [levenberg [list fit::detector_residuals $points] $start] log_gain log_sat
    return [list [expr {exp($log_gain)}] [expr {exp($log_sat)}]]
}

# Largest relative error of the law at the points, in percent
proc fit::detector_worst_pct {gain sat points} {
    set worst 0.0
    foreach point $points {
        lassign $point amplitude out
        set worst [expr {max($worst, abs([detector_out $gain $sat $amplitude] / $out - 1) * 100)}]
    }
    return $worst
}

# Time from the middle of a step to 1 - 1/e of its settled change
proc fit::settling_tau {times values step before after} {
    set target [expr {$before + (1 - exp(-1)) * ($after - $before)}]
    set rising [expr {$after > $before}]
    set previous {}
    foreach t $times v $values {
        if {$t < $step} {
            continue
        }
        if {($rising && $v >= $target) || (!$rising && $v <= $target)} {
            if {$previous eq ""} {
                return 0.0
            }
            lassign $previous tp vp
            return [expr {$tp + ($t - $tp) * ($target - $vp) / ($v - $vp) - $step}]
        }
        set previous [list $t $v]
    }
    error "the detector output never reaches 63% of its step"
}

# PARAMETER FILE
proc fit::write_parameters {path comment values} {
    set handle [open $path w]
    foreach line $comment {
        puts $handle "// $line"
    }
    dict for {name value} $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            close $handle
            file delete $path
            error "parameter $name is not a number: $value"
        }
        puts $handle [format "localparam real %s = %.6g;" $name $value]
    }
    close $handle
}

# Largest |law - points| of a compression curve, in dB
proc fit::rapp_worst_db {gain_db sat smoothness points} {
    set worst 0.0
    foreach error [rapp_residuals $points [list $gain_db [expr {log($sat)}] [expr {log($smoothness)}]]] {
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}
