package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench detnoise.tcl]
set cases [file join [file dirname [info script]] cases]

# The flat table holds 1 uV/rtHz at 10 and 20 MHz. With 25 ns between the
# samples the weight 2 (1 - cos) integrates to 2e7 + 1/(pi 25 ns) Hz across
# it, and with 1 ps to (2 pi 1 ps)^2 (f1^3 - f0^3) / 3.
proc flat {} {
    return [detnoise::spectrum [file join $::cases detnoise_flat.txt]]
}

test detnoise-1 {two-sample variance of a known spectrum} {
    lassign [flat] frequencies densities
    format %.4g [detnoise::two_sample_variance $frequencies $densities 25e-9]
} 3.273e-05

test detnoise-2 {samples close together cancel} {
    lassign [flat] frequencies densities
    format %.4g [detnoise::two_sample_variance $frequencies $densities 1e-12]
} 9.212e-14

test detnoise-3 {one sample takes the whole spectrum} {
    lassign [flat] frequencies densities
    format %.4g [detnoise::sample_variance $frequencies $densities]
} 1e-05

test detnoise-4 {noise referred to gain} {
    format %.4f [detnoise::noise_db 3e-6 1e-6 4.0 5e-4]
} 1.0000

test detnoise-5 {the stored sample adds to the decision} {
    format %.4f [detnoise::noise_db 3e-6 0 4.0 5e-4]
} 0.8660

test detnoise-6 {sensitivity from the tone-on and muted levels} {
    format %.5g [detnoise::sensitivity 0.020 0.002]
} 0.0041447

test detnoise-7 {a signal that falls with the tone fails} -body {
    detnoise::sensitivity 0.002 0.020
} -returnCodes error -match glob -result {*must rise*}

test detnoise-8 {a garbled spectrum fails} -body {
    detnoise::spectrum [file join $cases detnoise_garbled.txt]
} -returnCodes error -match glob -result {*2 columns expected*}

test detnoise-9 {falling frequencies fail} -body {
    lassign [detnoise::spectrum [file join $cases detnoise_falling.txt]] frequencies densities
    detnoise::two_sample_variance $frequencies $densities 25e-9
} -returnCodes error -match glob -result {*must rise*}

test detnoise-10 {a missing spectrum fails} -body {
    detnoise::spectrum [file join $cases absent.txt]
} -returnCodes error -match glob -result {*couldn't open*}

test detnoise-11 {a spectrum of another kind fails} -body {
    detnoise::spectrum [file join $cases noise_3db.txt]
} -returnCodes error -match glob -result {no column onoise_spectrum*}

test detnoise-12 {a gain that is not a number fails} -body {
    detnoise::noise_db 3e-6 1e-6 nan 5e-4
} -returnCodes error -match glob -result {*bad noise figure*}

test detnoise-13 {a single point is no spectrum} -body {
    detnoise::two_sample_variance {1e7} {1e-6} 25e-9
} -returnCodes error -match glob -result {*two or more points*}

cleanupTests
