# Checks the TONE and LEVEL of `make selftest` and prints them as ngspice
# parameters, or stops with a message when either is not a number in range.
# usage: tclsh bench/tone_args.tcl TONE LEVEL

proc parse_frequency {text} {
    set multipliers {g 1e9 m 1e6 k 1e3 {} 1}
    if {![regexp -nocase {^\s*([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)\s*(g|m|k|)(?:hz)?\s*$} $text -> number unit]} {
        error "TONE '$text' is not a frequency (for example 5G or 5e9)"
    }
    set hertz [expr {$number * [dict get $multipliers [string tolower $unit]]}]
    if {$hertz < 1e9 || $hertz > 20e9} {
        error "TONE $text lies outside 1 to 20 GHz"
    }
    return $hertz
}

proc parse_level {text} {
    if {![regexp -nocase {^\s*([-+]?[0-9]*\.?[0-9]+)\s*(?:dbm)?\s*$} $text -> number]} {
        error "LEVEL '$text' is not a power in dBm (for example -35)"
    }
    if {$number < -50 || $number > -20} {
        error "LEVEL $text lies outside -50 to -20 dBm"
    }
    return [expr {double($number)}]
}

if {[info exists argv0] && [file tail $argv0] eq "tone_args.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench/tone_args.tcl TONE LEVEL"
        exit 2
    }
    if {[catch {
        set tone [parse_frequency [lindex $argv 0]]
        set level [parse_level [lindex $argv 1]]
    } message]} {
        puts stderr "make selftest: $message; nothing was run"
        exit 2
    }
    puts "--at tone=[format %g $tone] --at level=[format %g $level]"
}
