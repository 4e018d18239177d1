package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench whole.tcl]
set cases [file join [file dirname [info script]] cases]

test whole-1 {gain of 3.5 and 109.2 mW drawn from both supplies} {
    lmap {name value} [whole_figures [file join $cases whole_tone.txt]] {
        format "%s %.2f" $name $value
    }
} {{gain_10g_db 10.88} {pdc_mw 109.20}}

test whole-2 {a table without the supply columns fails} -body {
    whole_figures [file join $cases tone_10g.txt]
} -returnCodes error -match glob -result {no column v(src)*}

cleanupTests
