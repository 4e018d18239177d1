#!/usr/bin/env tclsh
# Runs every tests/*.test file and exits non-zero when any test fails or none ran.
package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -file *.test -verbose e -singleproc 1

# cleanupTests empties failFiles at the end of the run, so they are kept here
set failing {}
proc tcltest::cleanupTestsHook {} {
    variable failFiles
    lappend ::failing {*}$failFiles
}

set files [llength [glob -nocomplain -directory [configure -testdir] *.test]]
runAllTests
if {[llength $failing] > 0 || $files == 0} {
    puts "FAILED: [lsort -unique $failing] ($files files)"
    exit 1
}
