# Noise figure from the input-referred noise that the noise bench writes,
# against the thermal noise of its 50 ohm source at the run's temperature.
source [file join [file dirname [info script]] tone.tcl]

proc noise_figure_db {path frequency temperature} {
    set data [read_table $path]
    set frequencies [column $data frequency]
    set index [lsearch -real -exact $frequencies $frequency]
    if {$index < 0} {
        error "$path: no row at $frequency Hz"
    }
    set density [lindex [column $data inoise_spectrum] $index]
    set source [expr {4 * 1.380649e-23 * (273.15 + $temperature) * 50.0}]
    return [expr {10 * log10($density * $density / $source)}]
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    set figure [noise_figure_db [file join $env(SIGNOFF_DIR) noise.txt] 20e9 $env(SIGNOFF_TEMP)]
    puts [format "nf_20g_db = %.3f" $figure]
}
