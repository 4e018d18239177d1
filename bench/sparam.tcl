#!/usr/bin/env tclsh

# The table is what "wrdata FILE s_1_1 s_2_1 s_1_2 s_2_2" writes after an .sp analysis:
# each complex vector as frequency, real and imaginary part, so a row holds twelve numbers
# (f re11 im11 f re21 im21 f re12 im12 f re22 im22). With wr_singlescale set, the frequency
# is written once and a row holds nine. Any other row is an error.
#
# K and |delta| need table points from 0.1 to 200 GHz. A dec sweep ends at its last point
# below the stop frequency, so sweep past 200 GHz (sp dec 20 0.1g 250g reaches 224 GHz).

namespace eval sparam {
    namespace export read_table measure
    variable slack 1e-9   ;# relative tolerance on window edges
}

# READ TABLE
# Returns rows of {f s11 s21 s12 s22}, each S a {re im} pair, in rising frequency.
proc sparam::read_table {path} {
    if {![file readable $path]} {
        error "no S-parameter table $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path line $line_number: '$field' is not a number"
            }
        }
        switch [llength $fields] {
            12 {
                lassign $fields f a11 b11 f21 a21 b21 f12 a12 b12 f22 a22 b22
                if {$f21 != $f || $f12 != $f || $f22 != $f} {
                    error "$path line $line_number: the four vectors have different frequencies"
                }
            }
            9 {
                lassign $fields f a11 b11 a21 b21 a12 b12 a22 b22
            }
            default {
                error "$path line $line_number: [llength $fields] columns, not 12 (or 9 with one frequency)"
            }
        }
        if {[llength $rows] > 0 && $f <= [lindex $rows end 0]} {
            error "$path line $line_number: frequency does not rise"
        }
        lappend rows [list $f [list $a11 $b11] [list $a21 $b21] [list $a12 $b12] [list $a22 $b22]]
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two frequencies"
    }
    return $rows
}

# COMPLEX HELPERS
proc sparam::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc sparam::multiply {z w} {
    lassign $z a b
    lassign $w c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

# A perfect match is floored at -300 dB rather than failing on log10(0)
proc sparam::db {z} {
    return [expr {20.0 * log10(max([magnitude $z], 1e-15))}]
}

# Column of a row: 1 S11, 2 S21, 3 S12, 4 S22
proc sparam::db_column {rows column} {
    set result {}
    foreach row $rows {
        lappend result [list [lindex $row 0] [db [lindex $row $column]]]
    }
    return $result
}

# INTERPOLATION
# dB values are interpolated linearly in log frequency
proc sparam::between {f0 v0 f1 v1 f} {
    set share [expr {log($f / $f0) / log($f1 / $f0)}]
    return [expr {$v0 + ($v1 - $v0) * $share}]
}

proc sparam::value_at {curve f} {
    variable slack
    set first [lindex $curve 0 0]
    set last [lindex $curve end 0]
    if {$f < $first * (1 - $slack) || $f > $last * (1 + $slack)} {
        error "[format %g $f] Hz lies outside the table ([format %g $first] to [format %g $last] Hz)"
    }
    for {set k 1} {$k < [llength $curve]} {incr k} {
        lassign [lindex $curve [expr {$k - 1}]] f0 v0
        lassign [lindex $curve $k] f1 v1
        if {$f <= $f1 * (1 + $slack)} {
            return [between $f0 $v0 $f1 $v1 [expr {min(max($f, $f0), $f1)}]]
        }
    }
    return [lindex $curve end 1]
}

# Frequency where the curve first falls below level, walking from (start, level + 3)
# over the given points; "" if it never does
proc sparam::first_fall {start reference points level} {
    set f0 $start
    set v0 $reference
    foreach point $points {
        lassign $point f1 v1
        if {$v1 < $level} {
            set share [expr {($level - $v0) / ($v1 - $v0)}]
            return [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        }
        set f0 $f1
        set v0 $v1
    }
    return ""
}

# FIGURES
proc sparam::s21_db_at {rows f} {
    return [value_at [db_column $rows 2] $f]
}

# Upper -3 dB point, referred to S21 at 10 GHz. A curve that never falls gives the last swept
# frequency, which is a lower bound of the true figure.
proc sparam::f3db_high {rows {reference_hz 10e9}} {
    set curve [db_column $rows 2]
    set reference [value_at $curve $reference_hz]
    set above {}
    foreach point $curve {
        if {[lindex $point 0] > $reference_hz} {
            lappend above $point
        }
    }
    set found [first_fall $reference_hz $reference $above [expr {$reference - 3.0}]]
    if {$found eq ""} {
        return [lindex $curve end 0]
    }
    return $found
}

# Lower -3 dB point, referred to S21 at 10 GHz. A curve that never falls is no pass by itself:
# the lowest swept frequency stands in only when the sweep starts at 0.1 GHz or lower, so
# the true corner lies below that frequency.
proc sparam::f3db_low {rows {reference_hz 10e9}} {
    variable slack
    set curve [db_column $rows 2]
    set reference [value_at $curve $reference_hz]
    set below {}
    foreach point [lreverse $curve] {
        if {[lindex $point 0] < $reference_hz} {
            lappend below $point
        }
    }
    set found [first_fall $reference_hz $reference $below [expr {$reference - 3.0}]]
    if {$found ne ""} {
        return $found
    }
    set lowest [lindex $curve 0 0]
    if {$lowest > 0.1e9 * (1 + $slack)} {
        error "S21 never falls 3 dB below 10 GHz, and the sweep starts above 0.1 GHz at [format %g $lowest] Hz"
    }
    return $lowest
}

# Largest value of a dB curve over a window, the interpolated window edges included
proc sparam::largest_db {rows column from to} {
    variable slack
    set curve [db_column $rows $column]
    set largest [expr {max([value_at $curve $from], [value_at $curve $to])}]
    foreach point $curve {
        lassign $point f value
        if {$f >= $from * (1 - $slack) && $f <= $to * (1 + $slack)} {
            set largest [expr {max($largest, $value)}]
        }
    }
    return $largest
}

# Least Rollett K and largest |delta| over the table points of a window
proc sparam::rollett {rows from to} {
    variable slack
    if {[lindex $rows 0 0] > $from * (1 + $slack) || [lindex $rows end 0] < $to * (1 - $slack)} {
        error "the table does not span [format %g $from] to [format %g $to] Hz (it covers [format %g [lindex $rows 0 0]] to [format %g [lindex $rows end 0]] Hz)"
    }
    set k_min ""
    set delta_max ""
    foreach row $rows {
        lassign $row f s11 s21 s12 s22
        if {$f < $from * (1 - $slack) || $f > $to * (1 + $slack)} {
            continue
        }
        set product [multiply $s12 $s21]
        lassign [multiply $s11 $s22] re im
        set delta [list [expr {$re - [lindex $product 0]}] [expr {$im - [lindex $product 1]}]]
        set delta_magnitude [magnitude $delta]
        set loop [magnitude $product]
        if {$loop == 0.0} {
            error "S12 S21 is zero at [format %g $f] Hz, so K is undefined"
        }
        set k [expr {(1.0 - [magnitude $s11] ** 2 - [magnitude $s22] ** 2 + $delta_magnitude ** 2) / (2.0 * $loop)}]
        if {$k_min eq "" || $k < $k_min} {
            set k_min $k
        }
        if {$delta_max eq "" || $delta_magnitude > $delta_max} {
            set delta_max $delta_magnitude
        }
    }
    return [list $k_min $delta_max]
}

# All figures of the sp bench, as a dict
proc sparam::measure {path} {
    set rows [read_table $path]
    lassign [rollett $rows 0.1e9 200e9] k_min delta_max
    return [dict create \
        s21_10g_db [s21_db_at $rows 10e9] \
        f3db_high_ghz [expr {[f3db_high $rows] / 1e9}] \
        f3db_low_ghz [expr {[f3db_low $rows] / 1e9}] \
        s11_max_db [largest_db $rows 1 1e9 60e9] \
        s22_max_db [largest_db $rows 4 1e9 60e9] \
        k_min $k_min \
        delta_max $delta_max]
}

# MAIN
# As a bench's post script it reads sp.txt in the run folder
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) sp.txt]
    } else {
        puts stderr "usage: sparam.tcl TABLE"
        exit 2
    }
    if {[catch {sparam::measure $path} figures]} {
        puts stderr "sparam: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
