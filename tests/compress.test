package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench compress.tcl]

test compress-1 {gain falls 1 dB halfway between -6 and -4 dBm} {
    lmap value [compression_point {-10 -8 -6 -4 -2} {11 11 11 9.5 8}] {format %.2f $value}
} {-4.67 5.33 11.00}

test compress-2 {expansion before compression is passed over} {
    lmap value [compression_point {-10 -8 -6 -4 -2 0} {10 10 10 10.4 9.6 8.6}] {format %.2f $value}
} {-0.80 8.20 10.00}

test compress-3 {no compression in the range fails} -body {
    compression_point {-10 -8 -6 -4} {11 11 11 10.9}
} -returnCodes error -result {no 1 dB compression up to -4 dBm}

test compress-4 {unequal lists fail} -body {
    compression_point {-10 -8 -6 -4} {11 11 11}
} -returnCodes error -match glob -result {need four*}

cleanupTests
