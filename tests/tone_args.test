package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench tone_args.tcl]

test tone_args-1 {5G is 5 GHz} {parse_frequency 5G} 5000000000.0
test tone_args-2 {plain hertz and a unit with Hz} {list [parse_frequency 2.5e9] [parse_frequency 1500MHz]} {2500000000.0 1500000000.0}
test tone_args-3 {both ends of the tone range} {list [parse_frequency 1G] [parse_frequency 20G]} {1000000000.0 20000000000.0}
test tone_args-4 {a tone above the range stops} -body {parse_frequency 21G} -returnCodes error -result {TONE 21G lies outside 1 to 20 GHz}
test tone_args-5 {a tone below the range stops} -body {parse_frequency 900M} -returnCodes error -result {TONE 900M lies outside 1 to 20 GHz}
test tone_args-6 {a word is no tone} -body {parse_frequency five} -returnCodes error -match glob -result {TONE 'five' is not a frequency*}
test tone_args-7 {levels at both ends} {list [parse_level -50] [parse_level -20]} {-50.0 -20.0}
test tone_args-8 {a level too high stops} -body {parse_level -19} -returnCodes error -result {LEVEL -19 lies outside -50 to -20 dBm}
test tone_args-9 {a level too low stops} -body {parse_level -51} -returnCodes error -result {LEVEL -51 lies outside -50 to -20 dBm}
test tone_args-10 {an empty level stops} -body {parse_level ""} -returnCodes error -match glob -result {LEVEL '' is not a power*}
cleanupTests
