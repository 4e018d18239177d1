#!/usr/bin/env tclsh

namespace eval code_band {
    namespace export read_codes summary
}

# READ CODES
# A codes table has the header corner,s21_db,code,gain_db,error_db, one corner, and S21 rising
proc code_band::read_codes {path} {
    if {![file readable $path]} {
        error "no codes file $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    if {[lindex $lines 0] ne "corner,s21_db,code,gain_db,error_db"} {
        error "$path line 1: not the header corner,s21_db,code,gain_db,error_db"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set corner ""
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path line $row: [llength $fields] fields, not 5"
        }
        lassign $fields name s21 code gain error_db
        foreach value [list $s21 $code $gain $error_db] {
            if {![regexp $number $value]} {
                error "$path line $row: '$value' is not a number"
            }
        }
        if {$corner eq ""} {
            set corner $name
        } elseif {$name ne $corner} {
            error "$path line $row: corner $name after $corner"
        }
        if {[llength $rows] > 0 && $s21 <= [lindex $rows end 0]} {
            error "$path line $row: S21 does not rise"
        }
        if {abs(4.25 + 0.5 * $code - $gain) > 0.006 || abs($gain - $s21 - $error_db) > 0.002} {
            error "$path line $row: gain or error does not follow from the code and S21"
        }
        lappend rows [list [expr {double($s21)}] [expr {int($code)}] [expr {double($error_db)}]]
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two points"
    }
    return $rows
}

# SUMMARY
# The band's centre is the middle of the errors up to centre_top_db, where the detectors
# are linear. A point leaves the band when its error lies more than a quarter dB and one
# sweep step from that centre, since a step is as close as the sweep places a code edge.
proc code_band::summary {path {centre_top_db 10.0} {graded_top_db 14.0}} {
    set rows [read_codes $path]

    set low ""
    set high ""
    set step ""
    set previous ""
    foreach row $rows {
        lassign $row s21 code error_db
        if {$s21 <= $centre_top_db} {
            if {$low eq "" || $error_db < $low} {
                set low $error_db
            }
            if {$high eq "" || $error_db > $high} {
                set high $error_db
            }
        }
        if {$previous ne "" && ($step eq "" || $s21 - $previous < $step)} {
            set step [expr {$s21 - $previous}]
        }
        set previous $s21
    }
    if {$low eq ""} {
        error "$path has no point at or below $centre_top_db dB"
    }
    set centre [expr {($low + $high) / 2.0}]

    set leave none
    set worst 0.0
    set worst_graded 0.0
    foreach row $rows {
        lassign $row s21 code error_db
        if {$leave eq "none" && abs($error_db - $centre) > 0.25 + $step + 1e-6} {
            set leave $s21
        }
        if {abs($error_db) > abs($worst)} {
            set worst $error_db
        }
        if {$s21 <= $graded_top_db && abs($error_db) > abs($worst_graded)} {
            set worst_graded $error_db
        }
    }
    return [dict create centre_error_db $centre leave_band_db $leave \
        worst_graded_error_db $worst_graded worst_error_db $worst]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        puts stderr "usage: code_band.tcl CODES_CSV ?CENTRE_TOP_DB? ?GRADED_TOP_DB?"
        exit 2
    }
    if {[catch {code_band::summary {*}$argv} figures]} {
        puts stderr "code_band: $figures"
        exit 1
    }
    puts [format "centre_error_db = %.3f" [dict get $figures centre_error_db]]
    set leave [dict get $figures leave_band_db]
    if {$leave ne "none"} {
        set leave [format %.2f $leave]
    }
    puts "leave_band_db = $leave"
    puts [format "worst_graded_error_db = %.3f" [dict get $figures worst_graded_error_db]]
    puts [format "worst_error_db = %.3f" [dict get $figures worst_error_db]]
}
