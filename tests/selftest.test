package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. bench selftest.tcl]
set cases [file join [file dirname [info script]] cases]

proc figures {name} {
    lmap {key value} [selftest_figures [file join $::cases $name] 0.6] {format "%s %.3f" $key $value}
}

test selftest-1 {code 21 reads 14.75 dB against an S21 of 15 dB} {
    figures selftest_high
} {{code 21.000} {s21_5g_db 15.000} {match_5g_db -0.915} {code_error_db 0.250}}

test selftest-2 {the error is the same size when the code reads high} {
    figures selftest_low
} {{code 21.000} {s21_5g_db 13.000} {match_5g_db 0.434} {code_error_db 1.750}}

test selftest-3 {both ends of the code range} {
    list [code_gain_db 0] [code_gain_db 31]
} {4.25 19.75}

test selftest-4 {a code outside five bits fails} -body {
    code_gain_db 32
} -returnCodes error -result {code 32 is not a 5-bit code}

test selftest-5 {a garbled S-parameter row fails} -body {
    tone_sparameters [file join $::cases selftest_garbled_sp.txt]
} -returnCodes error -match glob -result {*not a number: nan3}

test selftest-6 {a folder without tables fails} -body {
    selftest_figures [file join $::cases absent] 0.6
} -returnCodes error -match glob -result {*couldn't open*}

test selftest-7 {ten points a period of the tone, at most 20 ps} {
    lmap tone {5e9 2e+10 8e9 1e9} {format %.4g [transient_step $tone]}
} {2e-11 5e-12 1.25e-11 2e-11}

test selftest-8 {each retry is 4% shorter} {
    transient_steps 2e10
} {5e-12 4.8e-12 4.6e-12}

test selftest-9 {a tone that is not a frequency fails} -body {
    transient_step 0
} -returnCodes error -result {tone 0 is not a frequency}

test selftest-10 {the transient runs damped trapezoidal on the step with xtrtol 7} {
    set control [transient_control 2e-11 520n]
    list [regexp -line {^tran 2e-11 520n 0 2e-11$} $control] [regexp -line {^\.option method=trap xmu=0.48$} $control] [regexp -line {^set xtrtol=7$} $control]
} {1 1 1}

# ngspice stand-ins: each attempt fails with the log text queued for it
proc fake_attempts {logs} {
    set ::attempts $logs
    set ::steps {}
    proc ::write_deck {name title body} {
        regexp -line {^tran (\S+)} $body -> step
        lappend ::steps $step
    }
    proc ::run_deck {name} {
        set text [lindex $::attempts 0]
        set ::attempts [lrange $::attempts 1 end]
        set handle [open [file join $::env(SIGNOFF_DIR) $name.log] w]
        puts $handle $text
        close $handle
        if {$text ne "passed"} {
            error "ngspice failed on $name: child process exited abnormally"
        }
    }
}
set stall "doAnalyses: TRAN:  Timestep too small; time = 1.285e-07"
set env(SIGNOFF_DIR) [makeDirectory selftest_run]

test selftest-11 {a stall is run again on a shorter step, and its log kept} -body {
    fake_attempts [list $stall passed]
    list [run_sequence 5e9 -35 520n] $::steps [file exists [file join $env(SIGNOFF_DIR) selftest_tran_2e-11.log]]
} -result {1.92e-11 {2e-11 1.92e-11} 1}

test selftest-12 {any other ngspice failure stops at once} -body {
    fake_attempts [list "Error: unknown model" passed]
    run_sequence 5e9 -35 520n
} -returnCodes error -match glob -result {ngspice failed on selftest_tran*}

test selftest-13 {three stalls fail the bench} -body {
    fake_attempts [list $stall $stall $stall]
    run_sequence 5e9 -35 520n
} -returnCodes error -result {selftest_tran stalls on every limit of 2e-11 1.92e-11 1.84e-11}

removeDirectory selftest_run
unset env(SIGNOFF_DIR)
source [file join [file dirname [info script]] .. bench rundeck.tcl]

cleanupTests
