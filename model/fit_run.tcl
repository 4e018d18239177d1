# RUNNING THE MODEL
# Compiles kobra_amp with the parameter file in fit_folder and the model
# bench's testbench, drives it through tones ({hz dbm} pairs, dBm of the
# incident wave) in folder and returns one row a tone: hz, dBm, S21 in dB,
# amplitude at rfin, amplitude at rfout.
namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc fit::run_model {folder fit_folder tones} {
    variable root
    set folder [file normalize $folder]
    set fit_folder [file normalize $fit_folder]
    if {![file readable [file join $fit_folder kobra_fit.svh]]} {
        error "no kobra_fit.svh in $fit_folder"
    }
    set handle [open [file join $folder model_points.txt] w]
    foreach tone $tones {
        puts $handle [join $tone " "]
    }
    close $handle
    file delete [file join $folder model_results.txt]
    set image [file join $folder kobra_amp.vvp]
    exec iverilog -g2012 -I $fit_folder -o $image \
        [file join $root model kobra_amp.sv] [file join $root bench model_tb.sv] 2>@1
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n $image 2>@1} message]
    cd $here
    if {$status} {
        error "the model run failed: $message"
    }
    set handle [open [file join $folder model_results.txt] r]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $rows] != [llength $tones]} {
        error "the model gave [llength $rows] rows for [llength $tones] tones"
    }
    set results {}
    foreach row $rows {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != 5} {
            error "model row '$row' has not five fields"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "model row '$row' holds '$field'"
            }
        }
        lappend results $fields
    }
    return $results
}
