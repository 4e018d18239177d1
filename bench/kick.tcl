# Kick bench: the ringing after a fast edge on rfin and on vcc, with the
# base-return inductance Lbr at 0, 30 and 50 pH. Every node that kobra_top
# joins to the core is watched, which takes in both ends of each Le and each
# Lbr.
set here [file dirname [info script]]
source [file join $here rundeck.tcl]
source [file join $here ring.tcl]

set returns {1e-15 30p 50p}
set kick 0.02
set input_edge 0.1e-9
set supply_edge 0.7e-9
set stop 1.2e-9

# nets of the xcore line in kobra_top, less ground and the bias lines
proc core_nets {} {
    set handle [open [file join [pwd] spice kobra_top.spice] r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    if {![regexp -line {^xcore\s+(.*)\s+kobra_core\s*$} $text -> nets]} {
        error "no xcore line in kobra_top"
    }
    return [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $nets] {^(gnd|vb.*)$}]
}

proc fixture {lbr supply input} {
    return [string map [list @LBR@ $lbr @SUPPLY@ $supply @INPUT@ $input] {
@SUPPLY@
vddl vddl 0 {vddl}
iiref vcc iref 100u
vclk clk 0 0
vrst rst_n 0 {vddl}
vten test_en 0 0
csdo sdo 0 10f
cdone done 0 10f
xdut rfin rfout vcc vddl 0 iref clk rst_n test_en sdo done kobra_top lbr=@LBR@
@INPUT@
cbin p1 rfin 10n
lbout vcc rfout 10u
cbout rfout p2 10n
}]
}

set nets [core_nets]
set worst ""
foreach lbr $returns {
    set tag [expr {$lbr eq "1e-15" ? "0" : [string map {p pH} $lbr]}]

    # EDGES ON RFIN AND VCC
    # The supply edge takes 5 ps, because a 1 ps edge stalls the bias
    # generator's HBTs at fast_cold.
    set supply [format "vcc vcc 0 pwl(0 {vdd} %g {vdd} %g {vdd+%g})" $supply_edge [expr {$supply_edge + 5e-12}] $kick]
    set input [format "vrf src 0 pwl(0 0 %g 0 %g %g)\nrsrc src p1 50" $input_edge [expr {$input_edge + 1e-12}] [expr {2 * $kick}]]
    set saves [join [lmap net $nets {format "v(xdut.%s)" $net}] " "]
    write_deck kick_tran_$tag "KOBRA kick with Lbr $lbr" "[fixture $lbr $supply $input]
rload p2 0 50
.save v(rfout) $saves
.control
tran 0.5p $stop 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata kick_tran_$tag.txt v(rfout) $saves
.endc"
    run_deck kick_tran_$tag
    set data [read_table [file join $env(SIGNOFF_DIR) kick_tran_$tag.txt]]
    lassign [ring::worst $data [list $input_edge $supply_edge] $kick] ratio node edge
    puts [format "ring_ratio_lbr_%s = %.4g" $tag $ratio]
    puts "slowest decay with Lbr $lbr at $node, edge at $edge s"
    if {$worst eq "" || $ratio > [lindex $worst 0]} {
        set worst [list $ratio $node $tag]
    }
}

puts [format "ring_ratio = %.4g" [lindex $worst 0]]
