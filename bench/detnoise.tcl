# Noise of one self-test decision, an estimate from .noise, because ngspice
# devices are silent in a transient.
set here [file dirname [info script]]
source [file join $here tone.tcl]

namespace eval detnoise {
    variable code 14
    variable gainDb 11
    variable sampleGap 25e-9    ;# az_cmp release to strobe, 5 cycles
    variable holdOhms 1e9
}

# a finite number; Tcl takes nan and inf for doubles
proc detnoise::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Integral of S^2 over a spectrum in V/rtHz, each interval taking the mean of
# S^2 at its ends times the weight that the command prefix gives it
proc detnoise::weighted_variance {frequencies densities weight} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "noise spectrum needs two or more points of frequency and density"
    }
    set total 0.0
    set previous {}
    foreach f $frequencies s $densities {
        if {![finite $f] || ![finite $s] || $f <= 0 || $s < 0} {
            error "bad noise point \"$f $s\""
        }
        if {$previous ne {}} {
            lassign $previous f0 s0
            if {$f <= $f0} {
                error "noise frequencies must rise ($f0 then $f)"
            }
            set total [expr {$total + 0.5 * ($s0 * $s0 + $s * $s) * [{*}$weight $f0 $f]}]
        }
        set previous [list $f $s]
    }
    return $total
}

# Variance of x(t2) - x(t1) for stationary noise, with t2 - t1 = gap: the
# integral of S^2 2 (1 - cos(2 pi f gap)). The weight swings faster than the
# table's points are spaced, so each interval takes its exact integral.
proc detnoise::two_sample_variance {frequencies densities gap} {
    weighted_variance $frequencies $densities [list apply {{gap f0 f} {
        set pi 3.141592653589793
        expr {2.0 * ($f - $f0) - (sin(2.0 * $pi * $f * $gap) - sin(2.0 * $pi * $f0 * $gap)) / ($pi * $gap)}
    }} $gap]
}

# Variance of one sample of the noise, the whole spectrum without weighting
proc detnoise::sample_variance {frequencies densities} {
    set total [weighted_variance $frequencies $densities [list apply {{f0 f} {expr {$f - $f0}}}]]
    if {$total == 0.0} {
        error "noise spectrum needs two or more points"
    }
    return $total
}

# Noise of a decision referred to gain, in dB rms. decisionVar is the
# two-sample variance at the latch inputs with az_cmp low, storedVar the
# variance that az_cmp leaves on the latch inputs when it falls, gain the
# gain from the preamp's b pair to the latch inputs and volts_per_db the
# detector chain's sensitivity at that pair.
proc detnoise::noise_db {decisionVar storedVar gain volts_per_db} {
    foreach value [list $decisionVar $storedVar $gain $volts_per_db] {
        if {![finite $value]} {
            error "bad noise figure \"$value\""
        }
    }
    if {$gain <= 0 || $volts_per_db <= 0 || $decisionVar < 0 || $storedVar < 0} {
        error "gain $gain and sensitivity $volts_per_db must be positive"
    }
    return [expr {sqrt($decisionVar + $storedVar) / ($gain * $volts_per_db)}]
}

# Sensitivity at the b pair in V/dB, from the b pair's tone-on and muted
# levels: the detector output goes as the square of the tone, so 1 dB of gain
# moves it by ln(10)/10 of itself.
proc detnoise::sensitivity {on muted} {
    foreach value [list $on $muted] {
        if {![finite $value]} {
            error "bad detector level \"$value\""
        }
    }
    set signal [expr {$on - $muted}]
    if {$signal <= 0} {
        error "detector signal must rise with the tone ($signal V)"
    }
    return [expr {$signal * log(10) / 10.0}]
}

proc detnoise::spectrum {path} {
    set data [read_table $path]
    return [list [column $data frequency] [column $data onoise_spectrum]]
}

# FIXTURE
# The detector chain as the detector bench holds it: kobra_bias with test_en
# high and the gain cells' bias paths, the taps, both detectors, the DAC at
# the code under test and the preamp with latch-sized loads.
proc detnoise::fixture {controls} {
    variable code
    variable gainDb
    set lines {}
    for {set n 0} {$n < 32} {incr n} {
        lappend lines [expr {$n == $code ? "dcode" : "dlow"}]
    }
    return [string map [list @CODE@ [join $lines " "] @GAIN@ $gainDb @CONTROLS@ $controls] {
.param level=-35 tone=5e9 gain_db=@GAIN@
.param vinc={sqrt(2*50*1e-3*pow(10, level/10))}

* SUPPLIES AND BIAS
vcc vccs 0 {vdd}
rcc vccs vcc 0.2
vddl vddls 0 {vddl}
rddl vddls vddl 0.2
iiref vcc iref 100u
vten tens 0 {vddl}
rten tens test_en 200
xbias iref vcc vddl 0 test_en vb0 vb1 vb2 vbdet ibgs_i ibgs_o ibpre vrefl kobra_bias
.subckt cellbias vb0 vb1 vb2 vcc gnd
xrb vb0 b0 gnd rppd w=1e-6 l=7.5e-6 b=0 m=1
xq0 c0 b0 e0 gnd npn13G2 Nx=5
xre e0 gnd gnd rsil w=8e-6 l=21.6e-6 b=0 m=1
xrf1 vb1 b1 gnd rppd w=1e-6 l=3.58e-6 b=0 m=1
xq1 c1 b1 c0 gnd npn13G2 Nx=5
xrf2 vb2 b2 gnd rppd w=1e-6 l=3.58e-6 b=0 m=1
xq2 vcc b2 c1 gnd npn13G2 Nx=5
.ends
xcell1 vb0 vb1 vb2 vcc 0 cellbias
xcell2 vb0 vb1 vb2 vcc 0 cellbias
xcell3 vb0 vb1 vb2 vcc 0 cellbias
xcell4 vb0 vb1 vb2 vcc 0 cellbias

* PORTS, the input from 50 ohm, the output from 25 ohm through the bias tee
rin src rfin 50
xrterm rfin 0 0 rppd w=4e-6 l=0.5e-6 m=1 b=0
rout srco tee 25
cteo tee rfout 20p
lteo vcc rfout 50n

* CHAIN
xtap rfin rfout mute tapi tapo 0 kobra_tap
xdeti tapi vcc vddl 0 vbdet ibgs_i vrefl az_det ap an kobra_det
xdeto tapo vcc vddl 0 vbdet ibgs_o vrefl az_det bp bn kobra_det
rcode dcodes dcode 200
vcode dcodes 0 {vddl}
rlow dlow 0 1
xdac ap an bp bn @CODE@ vddl 0 pap pan pbdp pbdn kobra_dac
xpre pap pan pbp pbn vddl 0 ibpre az_cmp outp outn kobra_preamp
xlp 0 outp 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xln 0 outn 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* CONTROLS
@CONTROLS@
.options method=gear reltol=1e-4
}]
}

# The tone and the trial as the controller runs it, with the b pair joined
# straight to the DAC
proc detnoise::signal_deck {} {
    return "[fixture {vin src 0 dc 0 sin(0 {2*vinc} {tone})
vout srco 0 dc 0 sin(0 {vinc*pow(10, gain_db/20)} {tone})
vpbp pbdp pbp 0
vpbn pbdn pbn 0
vmute mutes 0 pwl(0 {vddl} 15n {vddl} 15.1n 0)
rmute mutes mute 200
vazd azds 0 pwl(0 {vddl} 5n {vddl} 5.1n 0)
razd azds az_det 200
vazc azcs 0 pwl(0 {vddl} 10n {vddl} 10.1n 0)
razc azcs az_cmp 200}]
.save v(pbp) v(pbn)
.control
set num_threads=1
tran 2p 36n 0 5p
let pb = v(pbp) - v(pbn)
meas tran pb_muted avg pb from=8n to=10n
meas tran pb_on avg pb from=34n to=36n
print pb_muted pb_on
.endc
"
}

# Decision state without the tone: mute low, az_det low, and az_cmp low for
# the decision or high for the stored sample. Each state is a deck of its own,
# because an operating point reached from the other state can fail. The
# floating far sides of the offset and OOS capacitors are held for the
# operating point by noiseless 1 Gohm resistors, which stand for leakage and
# act only below 1 kHz, where the two samples cancel.
proc detnoise::noise_deck {azCmp output} {
    variable holdOhms
    set holds {}
    foreach detector {xdeti xdeto} {
        foreach node {gp gn} {
            lappend holds "rhold_${detector}_$node $detector.$node vrefl $holdOhms noisy=0"
        }
    }
    # with az_cmp high the switches hold the latch inputs, and a hold beside
    # them stopped the operating point converging at fast_cold
    if {$azCmp == 0} {
        foreach node {outp outn} {
            lappend holds "rhold_$node $node xpre.vcl $holdOhms noisy=0"
        }
    }
    return "[fixture "vin src 0 dc 0
vout srco 0 dc 0
vpbp pbdp pbp dc 0 ac 0.5
vpbn pbdn pbn dc 0 ac 0.5 180
rmute mute 0 1
razd az_det 0 1
vazc azcs 0 dc $azCmp
razc azcs az_cmp 200
[join $holds \n]"]
* KLU has no noise analysis
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1e6 1e6
let gain_b = mag(v(outp) - v(outn))
print gain_b
noise v(outp, outn) vpbp dec 20 1e3 1e11
setplot noise1
wrdata $output onoise_spectrum
.endc
"
}

proc detnoise::write {name title body} {
    global env
    set handle [open [file join $env(SIGNOFF_DIR) $name.sp] w]
    puts $handle $title
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $body
    puts $handle ".end"
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "detnoise.tcl"} {
    source [file join $here rundeck.tcl]
    if {[catch {
        detnoise::write signal "KOBRA detector chain, tone on against muted at the code under test" [detnoise::signal_deck]
        set text [run_deck signal]
        set volts_per_db [detnoise::sensitivity [log_figure $text pb_on] [log_figure $text pb_muted]]

        detnoise::write decision "KOBRA detector chain noise with both autozeros released" [detnoise::noise_deck 0 decision.txt]
        set text [run_deck decision]
        set gain [log_figure $text gain_b]
        lassign [detnoise::spectrum [file join $env(SIGNOFF_DIR) decision.txt]] frequencies densities
        set decisionVar [detnoise::two_sample_variance $frequencies $densities $detnoise::sampleGap]

        detnoise::write stored "KOBRA detector chain noise on the latch inputs while az_cmp holds them" [detnoise::noise_deck $env(SIGNOFF_VDDL) stored.txt]
        run_deck stored
        lassign [detnoise::spectrum [file join $env(SIGNOFF_DIR) stored.txt]] frequencies densities
        set storedVar [detnoise::sample_variance $frequencies $densities]
        set figure [detnoise::noise_db $decisionVar $storedVar $gain $volts_per_db]
    } message]} {
        puts stderr "detnoise: $message"
        exit 1
    }
    puts "detnoise: an estimate from .noise, not a transient noise run"
    puts [format "sensitivity_mv_per_db = %.4g" [expr {1e3 * $volts_per_db}]]
    puts [format "preamp_gain_b = %.4g" $gain]
    puts [format "decision_noise_uv = %.4g" [expr {1e6 * sqrt($decisionVar)}]]
    puts [format "stored_noise_uv = %.4g" [expr {1e6 * sqrt($storedVar)}]]
    puts [format "noise_db = %.4g" $figure]
}
