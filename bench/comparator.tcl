source [file join [file dirname [info script]] rundeck.tcl]

# SENSITIVITY
# The detector chain at the preamp input, per corner, from the detector bench
# on the schematic. Each pair carries ten over ln(10) times it at balance.
# The last four are the crossings that make crossings runs outside CI.
set sensitivities {
    typ 3.70e-3 slow_hot 2.46e-3 fast_cold 5.10e-3 slow_cold 6.00e-3
    fast_hot_low 2.04e-3 fast_hot_high 2.11e-3
    slow_devices_fast_passives 1.70e-3 fast_devices_slow_passives 7.17e-3
}

proc corner_sensitivity {table corner} {
    if {![dict exists $table $corner]} {
        error "no detector sensitivity for corner \"$corner\""
    }
    return [dict get $table $corner]
}

# SEARCH SETTINGS
set search_db 3.0               ;# either side of balance
set search_steps 7              ;# 9 runs in all

# STIMULUS
set muted_a 40e-3               ;# muted offsets, opposite signs so that
set muted_b -40e-3              ;# both add at the preamp output
set common_mode 0.6
set source_ohms 4e3             ;# gain stage output through the DAC taps

# TIMING, ns from the start of the bit trial (cycle 1) at 5 ns a cycle
set trial_start 60.0
set az_release 30.0
set mute_release 35.0
set strobe_at 55.0
set strobe_width 5.0

# a finite number; Tcl takes nan and inf for doubles
proc finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# A decision from a run's log: 1 when q is high, 0 when low, an error when
# the level is missing, garbled or between the two.
proc read_decision {text vddl} {
    if {![regexp -line {^q_level\s*=\s*(\S+)} $text -> level] || ![finite $level]} {
        error "no q_level in the log"
    }
    if {$level > 0.7 * $vddl} {
        return 1
    }
    if {$level < 0.3 * $vddl} {
        return 0
    }
    error "q undecided at $level V"
}

# Bisection for the x where the decision turns from 0 to 1. decide is a
# command prefix that takes x and returns 0 or 1.
proc trip_search {decide low high steps} {
    set ends {}
    foreach x [list $low $high] {
        set answer [{*}$decide $x]
        if {$answer ni {0 1}} {
            error "decision \"$answer\" at $x is neither 0 nor 1"
        }
        lappend ends $answer
    }
    if {$ends ne {0 1}} {
        error "no trip point between $low and $high (decisions $ends)"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set answer [{*}$decide $middle]
        if {$answer eq "1"} {
            set high $middle
        } elseif {$answer eq "0"} {
            set low $middle
        } else {
            error "decision \"$answer\" at $middle is neither 0 nor 1"
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc offset_db {trip volts_per_db} {
    if {![finite $trip] || ![finite $volts_per_db] || $volts_per_db <= 0} {
        error "bad trip point \"$trip\" or sensitivity \"$volts_per_db\""
    }
    return [expr {abs($trip) / $volts_per_db}]
}

# gain between two runs, from the input step and the output step
proc gain_between {x_low out_low x_high out_high} {
    foreach value [list $x_low $out_low $x_high $out_high] {
        if {![finite $value]} {
            error "bad gain point \"$value\""
        }
    }
    if {$x_high == $x_low} {
        error "no input step for a gain"
    }
    return [expr {($out_high - $out_low) / ($x_high - $x_low)}]
}

proc slowest {times} {
    if {[llength $times] == 0} {
        error "no resolve times"
    }
    foreach time $times {
        if {![finite $time]} {
            error "bad resolve time \"$time\""
        }
    }
    return [tcl::mathfunc::max {*}$times]
}

# DECK FOR ONE DECISION
proc trial_deck {name x} {
    global env balance muted_a muted_b common_mode source_ohms
    global trial_start az_release mute_release strobe_at strobe_width
    set vddl $env(SIGNOFF_VDDL)
    set start $trial_start
    set muted [expr {$start + 1.0}]
    set release [expr {$start + $az_release}]
    set mute [expr {$start + $mute_release}]
    set signal [expr {$mute + 1.0}]
    set strobe [expr {$start + $strobe_at}]
    set fall [expr {$strobe + $strobe_width}]
    set sample [expr {$fall - 0.5}]

    # differential level of each pair: before the trial (tone on at another
    # code), muted, then the decision
    set levels [dict create \
        a [list [expr {$muted_a + $balance}] $muted_a [expr {$muted_a + $balance}]] \
        b [list [expr {$muted_b + 2 * $balance}] $muted_b [expr {$muted_b + $balance + $x}]]]

    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set handle [open $path w]
    puts $handle [format "KOBRA comparator, autozero then one decision at x = %.4f mV" [expr {$x * 1e3}]]
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ""
    puts $handle "* SUPPLY AND IBPRE SINK, an npn13G2 mirror as in the bias block"
    puts $handle "vddl vddl 0 {vddl}"
    puts $handle "iref vddl bref 50u"
    puts $handle "xqref bref bref 0 0 npn13G2 Nx=1"
    puts $handle "xqsink ibpre bref 0 0 npn13G2 Nx=1"
    puts $handle ""
    puts $handle "* INPUTS"
    foreach pair {a b} {
        lassign [dict get $levels $pair] before during after
        foreach side {p n} sign {1 -1} {
            set points {}
            foreach {time level} [list 0 $before $start $before $muted $during $mute $during $signal $after] {
                lappend points [format "%gn %.6f" $time [expr {$common_mode + $sign * $level / 2.0}]]
            }
            puts $handle "vs$pair$side s$pair$side 0 pwl([join $points { }])"
            puts $handle "rs$pair$side s$pair$side p$pair$side $source_ohms"
        }
    }
    puts $handle ""
    puts $handle "* CONTROLS, standard-cell edges"
    puts $handle [format "vaz saz 0 pwl(0 %s %gn %s %gn 0)" $vddl $release $vddl [expr {$release + 0.1}]]
    puts $handle "raz saz az_cmp 200"
    puts $handle [format "vstrobe sstrobe 0 pwl(0 0 %gn 0 %gn %s %gn %s %gn 0)" \
        $strobe [expr {$strobe + 0.1}] $vddl $fall $vddl [expr {$fall + 0.1}]]
    puts $handle "rstrobe sstrobe strobe 200"
    puts $handle ""
    puts $handle "xpre pap pan pbp pbn vddl 0 ibpre az_cmp outp outn kobra_preamp"
    puts $handle "xlatch outp outn strobe vddl 0 q kobra_latch"
    puts $handle "* controller input"
    puts $handle "xloadp qb q vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1"
    puts $handle "xloadn qb q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"
    puts $handle ""
    puts $handle ".option method=gear reltol=1e-4"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle [format "tran 0.1n %gn" $fall]
    puts $handle "let stored = v(xpre.op) - v(xpre.on)"
    puts $handle "let decided = v(xlatch.s) + v(xlatch.r)"
    puts $handle "let latch_in = v(outp) - v(outn)"
    puts $handle [format "meas tran stored_v find stored at=%gn" [expr {$release - 0.5}]]
    puts $handle [format "meas tran t_strobe when v(strobe)=%g rise=1" [expr {$vddl / 2.0}]]
    puts $handle [format "meas tran t_decided when decided=%g rise=1 from=%gn" [expr {$vddl / 2.0}] $strobe]
    puts $handle [format "meas tran q_level find v(q) at=%gn" $sample]
    puts $handle [format "meas tran preamp_v find stored at=%gn" [expr {$strobe - 0.5}]]
    puts $handle [format "meas tran latch_v find latch_in at=%gn" [expr {$strobe - 0.5}]]
    puts $handle "let resolve_ns = (t_decided - t_strobe) * 1e9"
    puts $handle "print q_level resolve_ns stored_v preamp_v latch_v"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
}

# one run: writes and simulates the deck, keeps its resolve time and the
# preamp and latch-side differences before the strobe
proc decide_at {x} {
    global env run_count resolve_times outputs
    incr run_count
    set name [format "trial%02d" $run_count]
    trial_deck $name $x
    set text [run_deck $name]
    lappend resolve_times [log_figure $text resolve_ns]
    dict set outputs $x [list [log_figure $text preamp_v] [log_figure $text latch_v]]
    return [read_decision $text $env(SIGNOFF_VDDL)]
}

if {[info exists argv0] && [file tail $argv0] eq "comparator.tcl"} {
    set run_count 0
    set resolve_times {}
    set outputs {}
    if {[catch {
        set volts_per_db [corner_sensitivity $sensitivities $env(SIGNOFF_CORNER)]
        set balance [expr {$volts_per_db * 10.0 / log(10)}]
        set search_range [expr {$search_db * $volts_per_db}]
        set low [expr {-$search_range}]
        set trip [trip_search decide_at $low $search_range $search_steps]
        set figure [offset_db $trip $volts_per_db]
        set resolve [slowest $resolve_times]
        lassign [dict get $outputs $low] preamp_low latch_low
        lassign [dict get $outputs $search_range] preamp_high latch_high
        set preamp_gain [gain_between $low $preamp_low $search_range $preamp_high]
        set latch_gain [gain_between $low $latch_low $search_range $latch_high]
    } message]} {
        puts stderr "comparator: $message"
        exit 1
    }
    puts [format "preamp_gain = %.3f" $preamp_gain]
    puts [format "latch_input_gain = %.3f" $latch_gain]
    puts [format "trip_mv = %.4f" [expr {$trip * 1e3}]]
    puts [format "resolve_ns = %.4f" $resolve]
    puts [format "offset_db = %.4f" $figure]
}
