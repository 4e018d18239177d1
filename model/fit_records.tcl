set here [file dirname [file normalize [info script]]]
source [file join $here fit.tcl]
source [file join $here fit_run.tcl]

# Gain compression of the fitted model at 1, 10, 20 and 40 GHz, from -30 dBm
# to 5 dB past the 1 dB point, and the transistor points of the ramped 20 GHz
# drive beside them
proc records {out runs corners} {
    global here
    file mkdir $out
    set compression [open [file join $out compression.csv] w]
    puts $compression "corner,frequency_ghz,input_dbm,output_dbm,gain_db"
    set transistor [open [file join $out transistor_20g.csv] w]
    puts $transistor "corner,frequency_ghz,input_dbm,output_dbm,gain_db"
    foreach corner $corners {
        set fit_folder [file join $here fit $corner]
        set folder [file join $out records $corner]
        file mkdir $folder

        set levels {}
        for {set step 0} {$step <= 240} {incr step} {
            lappend levels [expr {-30 + 0.25 * $step}]
        }
        set tones {}
        foreach hz {1e9 10e9 20e9 40e9} {
            foreach level $levels {
                lappend tones [list $hz $level]
            }
        }
        set results [fit::run_model $folder $fit_folder $tones]
        set index 0
        foreach hz {1e9 10e9 20e9 40e9} {
            set rows [lrange $results $index [expr {$index + [llength $levels] - 1}]]
            incr index [llength $levels]
            set gains [lmap row $rows {
                expr {20 * log10([lindex $row 4] / [fit::incident_v [lindex $row 1]])}
            }]
            set last [expr {[lindex [one_db_crossing $levels $gains [lindex $rows 0 2]] 0] + 5}]
            foreach row $rows gain $gains {
                set level [lindex $row 1]
                if {$level > $last + 1e-9} {
                    break
                }
                puts $compression [format "%s,%g,%.2f,%.3f,%.4f" $corner [expr {$hz / 1e9}] $level [expr {$level + $gain}] $gain]
            }
        }

        set path [file join $runs $corner spec model $corner ramp_points.txt]
        if {![file readable $path]} {
            error "no transistor points $path"
        }
        set handle [open $path r]
        foreach line [split [string trim [read $handle]] \n] {
            lassign $line level gain
            if {![string is double -strict $level] || ![string is double -strict $gain]} {
                error "$path: '$line' is not a level and a gain"
            }
            puts $transistor [format "%s,20,%.2f,%.3f,%.4f" $corner $level [expr {$level + $gain}] $gain]
        }
        close $handle
    }
    close $compression
    close $transistor
}

if {[llength $argv] < 3} {
    puts stderr "usage: fit_records.tcl OUT RUNS CORNER..."
    exit 2
}
if {[catch {records [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
    puts stderr "fit_records: $message"
    exit 1
}
