#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench sparam.tcl]
source [file join $root bench noise.tcl]

lassign $argv run model gds out
if {$out eq ""} {
    puts stderr "usage: tclsh doc/figures.tcl SIGNOFF_RUN MODEL_RECORDS CORE_GDS OUT"
    exit 2
}
set corners {typ slow_hot fast_cold slow_cold}
set colours {typ "#1b6ca8" slow_hot "#c0392b" fast_cold "#27ae60" slow_cold "#8e44ad"}
set data [file join $root build datasheet]
file mkdir $data $out

# HELPERS
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc need {path} {
    if {![file readable $path]} {
        error "no $path: run `make signoff` and `make model` first"
    }
    return $path
}

# figures printed as "name = value" in a command bench's log
proc printed {path} {
    set figures [dict create]
    set handle [open [need $path]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

# the records of `make model`: a header line, then comma-separated rows
proc read_csv {path} {
    set handle [open [need $path]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $names]} {
            error "$path: row '$line' does not match its header"
        }
        set row [dict create]
        foreach name $names field $fields {
            dict set row [string trim $name] [string trim $field]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

proc gnuplot {script} {
    exec gnuplot << $script 2>@stderr
}

proc header {path title width height} {
    return "set terminal pngcairo noenhanced size $width,$height font 'DejaVu Sans,9'
set output '$path'
set title '$title'
set grid lc rgb '#dddddd'
set key outside right top
set label 99 'made by doc/figures.tcl' at screen 0.01,0.015 font ',7' tc rgb '#888888'
"
}

# S-PARAMETERS AND K, EXTRACTED CORE
set s_plots {}
set k_plots {}
foreach corner $corners {
    set rows [sparam::read_table [need [file join $run spec sp $corner sp.txt]]]
    set lines {}
    foreach row $rows {
        lassign $row f s11 s21 s12 s22
        lassign [sparam::rollett [list $row] $f $f] k delta
        lappend lines [format "%.6g %.4f %.4f %.4f %.5g" [expr {$f / 1e9}] \
            [sparam::db $s21] [sparam::db $s11] [sparam::db $s22] $k]
    }
    write_file [file join $data sp_$corner.dat] [join $lines \n]\n
    set colour [dict get $colours $corner]
    set file [file join $data sp_$corner.dat]
    lappend s_plots "'$file' using 1:2 with lines lw 2 lc rgb '$colour' title 'S21 $corner'"
    lappend s_plots "'$file' using 1:3 with lines dt 2 lc rgb '$colour' title 'S11 $corner'"
    lappend s_plots "'$file' using 1:4 with lines dt 3 lc rgb '$colour' title 'S22 $corner'"
    lappend k_plots "'$file' using 1:5 with lines lw 2 lc rgb '$colour' title '$corner, Lbr 40 pH'"
}
foreach lbr {1e-15 30p 50p} words {{0 pH} {30 pH} {50 pH}} dash {2 3 4} {
    set rows [sparam::read_table [need [file join $run spec sp fast_cold_lbr_$lbr sp.txt]]]
    set lines {}
    foreach row $rows {
        set f [lindex $row 0]
        lassign [sparam::rollett [list $row] $f $f] k delta
        lappend lines [format "%.6g %.5g" [expr {$f / 1e9}] $k]
    }
    set file [file join $data k_fast_cold_$lbr.dat]
    write_file $file [join $lines \n]\n
    lappend k_plots "'$file' using 1:2 with lines dt $dash lc rgb '#27ae60' title 'fast_cold, Lbr $words'"
}

gnuplot "[header [file join $out s_parameters.png] {S-parameters, extracted kobra_core between the lumped lines} 760 440]
set logscale x
set xrange \[0.1:200\]
set yrange \[-40:20\]
set xlabel 'Frequency (GHz)'
set ylabel 'dB'
plot [join $s_plots {, }]
"

gnuplot "[header [file join $out rollett_k.png] {Rollett K, extracted kobra_core} 760 400]
set logscale xy
set xrange \[0.1:200\]
set xlabel 'Frequency (GHz)'
set ylabel 'K'
set arrow 1 from 0.1,1.2 to 200,1.2 nohead dt 2 lc rgb '#888888'
plot [join $k_plots {, }]
"

# NOISE FIGURE, TYPICAL
set noise [need [file join $run spec noise typ noise.txt]]
set table [read_table $noise]
set lines {}
foreach f [column $table frequency] {
    lappend lines [format "%.6g %.4f" [expr {$f / 1e9}] [noise_figure_db $noise $f 27]]
}
set file [file join $data noise_typ.dat]
write_file $file [join $lines \n]\n
gnuplot "[header [file join $out noise_figure.png] {Noise figure, typ, extracted kobra_core} 640 360]
set xlabel 'Frequency (GHz)'
set ylabel 'NF (dB)'
set key off
plot '$file' using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb '#1b6ca8'
"

# COMPRESSION AT 20 GHZ, MODEL AND TRANSISTORS
set c_plots {}
set model_rows [read_csv [file join $model compression.csv]]
set transistor_rows [read_csv [file join $model transistor_20g.csv]]

# input and output power of one corner's rows at 20 GHz, written for gnuplot
proc power_points {rows corner path} {
    set lines {}
    foreach row $rows {
        if {[dict get $row corner] eq $corner && abs([dict get $row frequency_ghz] - 20.0) < 1e-6} {
            lappend lines "[dict get $row input_dbm] [dict get $row output_dbm]"
        }
    }
    if {[llength $lines] == 0} {
        error "no points at 20 GHz for $corner"
    }
    write_file $path [join $lines \n]\n
    return $path
}

foreach corner $corners {
    set colour [dict get $colours $corner]
    set file [power_points $model_rows $corner [file join $data compression_$corner.dat]]
    lappend c_plots "'$file' using 1:2 with lines lw 2 lc rgb '$colour' title '$corner, model'"
    set file [power_points $transistor_rows $corner [file join $data transistor_20g_$corner.dat]]
    lappend c_plots "'$file' using 1:2 with points pt 7 ps 0.7 lc rgb '$colour' title '$corner, transistors'"
}
gnuplot "[header [file join $out compression_20g.png] {Output against input power at 20 GHz} 680 420]
set xlabel 'Input power (dBm)'
set ylabel 'Output power (dBm)'
set key inside left top
plot [join $c_plots {, }]
"

# CODE AGAINST GAIN, MODEL AND TRANSISTORS
set g_plots {}
set lines {}
foreach corner $corners {
    set colour [dict get $colours $corner]
    set rows {}
    foreach row [read_csv [file join $model codes_$corner.csv]] {
        lappend rows "[dict get $row s21_db] [dict get $row code]"
    }
    set file [file join $data codes_$corner.dat]
    write_file $file [join $rows \n]\n
    lappend g_plots "'$file' using 1:2 with steps lw 1.5 lc rgb '$colour' title '$corner, model'"
    set figures [printed [file join $run spec selftest $corner command.log]]
    lappend lines "[dict get $figures s21_5g_db] [dict get $figures code] $corner"
}
set file [file join $data codes_transistors.dat]
write_file $file [join $lines \n]\n
lappend g_plots "'$file' using 1:2 with points pt 5 ps 1.0 lc rgb '#000000' title 'transistors, each corner'"
lappend g_plots "floor(2 * (x - 4)) with lines dt 2 lc rgb '#999999' title 'threshold at 4 + 0.5 n dB'"
gnuplot "[header [file join $out code_gain.png] {Self-test code against S21 at 5 GHz} 680 420]
set xlabel 'S21 at 5 GHz (dB)'
set ylabel 'Code'
set xrange \[4:20\]
set yrange \[-1:32\]
set samples 1601
set key inside left top
plot [join $g_plots {, }]
"

# DRAWN CORE
exec $::env(PYTHON_EXE) [file join $root doc figures_layout.py] [need $gds] [file join $out kobra_core.png]

puts "figures written to $out"
