# Lists the nets of every sg13_lv terminal, or the collector and emitter of
# every npn13G2, below one instance, and writes ngspice lines that save them
# and print the largest voltage (lv_vmax_v) or collector-emitter voltage (vce_max_v).
# usage: tclsh bench/devnodes.tcl lv|hbt "INSTANCE NODE... CELL" NETLIST... > FILE

proc read_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string tolower $text] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# subckt name -> {ports instances}, instance = {name nodes cell}
proc read_netlists {paths} {
    set cells [dict create]
    foreach path $paths {
        set current ""
        foreach line [read_lines $path] {
            set words [regexp -all -inline {\S+} $line]
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} break
                    lappend ports $word
                }
                dict set cells $current [list $ports {}]
            } elseif {$first eq ".ends"} {
                set current ""
            } elseif {$current ne "" && [string index $first 0] eq "x"} {
                set plain {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend plain $word
                }
                if {[llength $plain] < 2} {
                    error "$path: instance without nodes: $line"
                }
                set entry [dict get $cells $current]
                lset entry 1 [concat [lindex $entry 1] [list [list $first [lrange $plain 0 end-1] [lindex $plain end]]]]
                dict set cells $current $entry
            }
        }
    }
    return $cells
}

proc walk {cells cell path netmap kind resultVar} {
    upvar $resultVar result
    if {![dict exists $cells $cell]} {
        error "subcircuit $cell is not in the netlists"
    }
    lassign [dict get $cells $cell] ports instances
    foreach instance $instances {
        lassign $instance name nodes child
        set mapped {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend mapped [dict get $netmap $node]
            } elseif {$node eq "0"} {
                lappend mapped 0
            } else {
                lappend mapped "$path.$node"
            }
        }
        if {$kind eq "lv" && $child in {sg13_lv_nmos sg13_lv_pmos}} {
            foreach node $mapped {
                if {$node ne "0"} {dict set result $node 1}
            }
            continue
        }
        if {$kind eq "hbt" && $child eq "npn13g2"} {
            lassign $mapped collector base emitter
            if {$collector ne $emitter} {dict set result [list $collector $emitter] 1}
            continue
        }
        if {![dict exists $cells $child]} continue
        set childPorts [lindex [dict get $cells $child] 0]
        if {[llength $childPorts] != [llength $mapped]} {
            error "$path.$name: [llength $mapped] nodes for the [llength $childPorts] ports of $child"
        }
        set childMap [dict create]
        foreach port $childPorts node $mapped {
            dict set childMap $port $node
        }
        walk $cells $child "$path.$name" $childMap $kind result
    }
}

# line: the bench's instance line, such as "xdut a b 0 kobra_top"
proc device_nets {kind line paths} {
    if {$kind ni {lv hbt}} {
        error "unknown kind $kind"
    }
    set cells [read_netlists $paths]
    set words [string tolower $line]
    set instance [lindex $words 0]
    set top [lindex $words end]
    set nodes [lrange $words 1 end-1]
    if {![dict exists $cells $top]} {
        error "top cell $top is not in the netlists"
    }
    set ports [lindex [dict get $cells $top] 0]
    if {[llength $ports] != [llength $nodes]} {
        error "$instance: [llength $nodes] nodes for the [llength $ports] ports of $top"
    }
    set netmap [dict create]
    foreach port $ports node $nodes {
        dict set netmap $port $node
    }
    set result [dict create]
    walk $cells $top $instance $netmap $kind result
    if {[dict size $result] == 0} {
        error "no $kind device found below $instance"
    }
    return [lsort [dict keys $result]]
}

proc lv_nets {line paths} {
    return [device_nets lv $line $paths]
}

proc hbt_pairs {line paths} {
    return [device_nets hbt $line $paths]
}

proc voltage {net} {
    if {$net eq "0"} {
        return 0
    }
    return "v($net)"
}

# figure lv_vmax_v over nets, or vce_max_v over {collector emitter} pairs
proc control_lines {figure items} {
    if {[llength $items] == 0} {
        error "nothing to measure for $figure"
    }
    set out [list ".control" "let $figure = -1e9"]
    foreach item $items {
        if {[llength $item] == 2} {
            set expression "[voltage [lindex $item 0]] - [voltage [lindex $item 1]]"
        } else {
            set expression [voltage $item]
        }
        lappend out "let dev_v = vecmax($expression)" "if dev_v > $figure" "let $figure = dev_v" "end"
    }
    lappend out "echo \"$figure = \$&$figure\"" ".endc"
    return $out
}

proc save_line {items} {
    set nets [lsort -unique [lsearch -all -inline -not -exact [concat {*}$items] 0]]
    return ".save [join [lmap net $nets {voltage $net}] { }]"
}

if {[info exists argv0] && [file tail $argv0] eq "devnodes.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr {usage: tclsh bench/devnodes.tcl lv|hbt "INSTANCE NODE... CELL" NETLIST...}
        exit 2
    }
    lassign $argv kind line
    set items [device_nets $kind $line [lrange $argv 2 end]]
    set figure [dict get {lv lv_vmax_v hbt vce_max_v} $kind]
    puts "* written by bench/devnodes.tcl from the netlists"
    puts [save_line $items]
    puts [join [control_lines $figure $items] "\n"]
}
