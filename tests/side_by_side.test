package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench side_by_side.tcl]

proc table {input} {
    global script
    return [exec tclsh $script << $input]
}

# PAIRED FIGURES
test side-by-side-pairs {each figure in its column} -body {
    table "s21_10g_db=11.45, f3db_high_ghz=102.9\ns21_10g_db=10.8, f3db_high_ghz=88.1"
} -match regexp -result {s21_10g_db\s+11.45\s+10.8\n.*f3db_high_ghz\s+102.9\s+88.1}

test side-by-side-order {columns follow the order of the lines} -body {
    table "a=2\na=1"
} -match regexp -result {a\s+2\s+1$}

# REFUSED INPUT
test side-by-side-missing {a figure missing from one run fails} -body {
    table "a=1, b=2\na=1.5"
} -returnCodes error -match glob -result {*b is missing from the extracted run*}

test side-by-side-garbled {a garbled figure fails} -body {
    table "a=1, b\na=1, b=2"
} -returnCodes error -match glob -result {*garbled figure*}

test side-by-side-one-line {one run alone fails} -body {
    table "a=1"
} -returnCodes error -match glob -result {*expected two lines*}

cleanupTests
