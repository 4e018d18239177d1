# Decks for command benches: the run's header and cells, the SPICE levels,
# then the bench's own lines, run in the run folder by ngspice.

proc levels {} {
    return [lmap name {kobra_lines kobra_ctrl kobra_top} {
        file join [pwd] spice $name.spice
    }]
}

# ngspice lowers the case of a path in d_cosim's sim_args, so the Icarus
# image is linked into the run folder under a plain name
proc level_text {path} {
    global env
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set image [file join [pwd] build rtl kobra_ctrl_cosim.vvp]
    set link [file join $env(SIGNOFF_DIR) kobra_ctrl_cosim.vvp]
    if {[string first {$ROOT/build/rtl/kobra_ctrl_cosim.vvp} $text] >= 0} {
        if {![file exists $image]} {
            error "no $image: run make rtl"
        }
        file delete $link
        file link -symbolic $link $image
    }
    return [string map [list {$ROOT/build/rtl/kobra_ctrl_cosim.vvp} ./kobra_ctrl_cosim.vvp {$ROOT} [pwd]] $text]
}

proc write_deck {name title body} {
    global env
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    # kit cells are not in the run's netlist of a command bench
    puts $handle ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    foreach level [levels] {
        puts $handle [level_text $level]
    }
    puts $handle [string map [list \$ROOT [pwd]] $body]
    puts $handle ".end"
    close $handle
    return $path
}

# runs a deck and returns its log; an ngspice error or crash is an error here
proc run_deck {name} {
    global env
    set log [file join $env(SIGNOFF_DIR) $name.log]
    if {![info exists env(SPICE_USERINIT_DIR)]} {
        error "no SPICE_USERINIT_DIR: run this bench through signoff"
    }
    set here [pwd]
    cd $env(SIGNOFF_DIR)
    set status [catch {
        exec -ignorestderr ngspice -b $name.sp >& $log
    } message]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status != 0} {
        error "ngspice failed on $name: $message"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\b|unable to open|mismatched} $line] || [string match "*simulation(s) aborted*" $line]} {
            error "ngspice on $name: $line"
        }
    }
    return $text
}

# A transient can stall on a vanishing step at one time point, such as its end
# or a clock edge, and run through on a slightly shorter limit, which moves every
# time point. Each limit in turn replaces @LIMIT@ in the deck. A stalled
# attempt's log is kept under its limit, any other failure stops at once, and
# the limit that ran is returned.
proc run_on_limits {name title limits text} {
    global env
    foreach limit $limits {
        write_deck $name $title [string map [list @LIMIT@ $limit] $text]
        if {![catch {run_deck $name} message]} {
            return $limit
        }
        set log [file join $env(SIGNOFF_DIR) $name.log]
        set handle [open $log r]
        set stalled [string match "*Timestep too small*" [read $handle]]
        close $handle
        if {!$stalled} {
            error $message
        }
        file rename -force $log [file join $env(SIGNOFF_DIR) ${name}_$limit.log]
    }
    error "$name stalls on every limit of $limits"
}

# figures printed as "name = number" in a log
proc log_figure {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name in the log"
    }
    return $value
}
