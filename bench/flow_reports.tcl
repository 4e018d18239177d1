# REPORT FILES
proc read_report {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc parse_number {text what path} {
    if {![string is double -strict $text]} {
        error "$what in $path is not a number: $text"
    }
    return $text
}

proc parse_count {text what path} {
    if {![string is digit -strict $text]} {
        error "$what in $path is not a count: $text"
    }
    return [scan $text %d]
}

# The last count that a log line of this form gives
proc last_count {log pattern what} {
    set counts [regexp -all -inline -line -- $pattern [read_report $log]]
    if {[llength $counts] == 0} {
        error "$log gives no $what"
    }
    return [parse_count [lindex $counts end] $what $log]
}

# ROUTING
# The router writes its report empty when it ends clean, so its log's last count must agree
proc route_drc_count {report log} {
    set text [read_report $report]
    set entries 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type:} $line]} {
            incr entries
        } elseif {![regexp {^\s+(srcs:|bbox\s*=|comment:)} $line]} {
            error "unexpected line in $report: $line"
        }
    }
    set logged [last_count $log {Number of violations = (\S+)\.$} "violation count"]
    if {$entries != $logged} {
        error "$report lists $entries violations where $log counts $logged"
    }
    return $entries
}

proc antenna_count {log} {
    last_count $log {ANT-0002\] Found (\S+) net violations\.$} "antenna count"
}

# FINAL REPORT
proc electrical_counts {report} {
    set text [read_report $report]
    set counts {}
    foreach {name label} {slew "max slew" capacitance "max cap" fanout "max fanout"} {
        set found [regexp -all -inline -line -- "^$label violation count (.*)\$" $text]
        if {[llength $found] != 2} {
            error "$report gives no single $label violation count"
        }
        dict set counts $name [parse_count [string trim [lindex $found 1]] "$label violation count" $report]
    }
    return $counts
}

# Slack of every path, by corner and by max (setup) or min (hold)
proc corner_slacks {report} {
    set text [read_report $report]
    set slacks {}
    set paths [regexp -all -indices -inline -line {^Startpoint: } $text]
    if {[llength $paths] == 0} {
        error "$report holds no path"
    }
    lappend paths [list [string length $text] [string length $text]]
    for {set index 0} {$index < [llength $paths] - 1} {incr index} {
        set first [lindex $paths $index 0]
        set last [expr {[lindex $paths [expr {$index + 1}] 0] - 1}]
        set path [string range $text $first $last]
        if {![regexp -line {^Path Type: (max|min)\s*$} $path -> type]} {
            error "a path in $report has no type"
        }
        if {![regexp -line {^Corner: (\S+)\s*$} $path -> corner]} {
            error "a path in $report has no corner"
        }
        if {![regexp -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $path -> slack verdict]} {
            error "a $type path at $corner in $report has no slack"
        }
        parse_number $slack "slack" $report
        if {($verdict eq "MET" && $slack < 0) || ($verdict eq "VIOLATED" && $slack > 0)} {
            error "a $type path at $corner in $report has slack $slack marked $verdict"
        }
        dict lappend slacks $corner $type $slack
    }
    return $slacks
}

# The worst slack of one type over the named corners, each of which must give one
proc worst_slack {slacks type corners} {
    set worst {}
    foreach corner $corners {
        set found {}
        if {[dict exists $slacks $corner]} {
            foreach {kind slack} [dict get $slacks $corner] {
                if {$kind eq $type} {
                    lappend found $slack
                }
            }
        }
        if {[llength $found] == 0} {
            error "no $type path at corner $corner"
        }
        lappend worst {*}$found
    }
    return [tcl::mathfunc::min {*}$worst]
}

# FIGURES
proc flow_figures {drc_report route_log finish_report corners_report corners} {
    set violations [route_drc_count $drc_report $route_log]
    incr violations [antenna_count $route_log]
    incr violations [tcl::mathop::+ {*}[dict values [electrical_counts $finish_report]]]
    set slacks [corner_slacks $corners_report]
    return [dict create violations $violations \
        setup_slack_ns [worst_slack $slacks max $corners] \
        hold_slack_ns [worst_slack $slacks min $corners]]
}
