#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
if {$argc != 1} {
    puts stderr "usage: tclsh flow/run.tcl WORK_FOLDER"
    exit 2
}
set work [file normalize [lindex $argv 0]]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 1
    }
}

# A run starts from nothing, so no report of an earlier run can stand in for this one
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

if {[info exists env(NUM_CORES)]} {
    set cores $env(NUM_CORES)
} else {
    set cores [exec nproc]
}

# Yosys's abc hangs under a long TMPDIR, so the tools fall back to the system's own
if {[info exists env(TMPDIR)] && [string length $env(TMPDIR)] > 30} {
    unset env(TMPDIR)
}
set log [file join $work flow.log]
set command [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores finish]
if {[catch {exec {*}$command >$log 2>@1} message]} {
    puts stderr "the flow stopped (log in $log):"
    if {![catch {exec tail -n 20 $log} tail]} {
        puts stderr $tail
    }
    exit 1
}
puts "kobra_ctrl routed and filled in $work"
