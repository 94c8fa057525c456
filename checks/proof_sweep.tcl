#!/usr/bin/env tclsh
# Proof sweep summary
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
package require cmdline
source [file join $root lib ragbias sweep.tcl]

proc stop {message} {
    puts stderr "proof sweep: $message"
    exit 1
}

# Read the command line
set options {{hold.arg "" "points that must hold"} {misses.arg "tests/misses" "list of kept misses"}}
if {[catch {cmdline::getoptions argv $options "checks/proof_sweep.tcl -hold N \[-misses FILE\] FOLDER..."} parsed]} {
    stop [lindex [split $parsed \n] 0]
}
set hold [dict get $parsed hold]
if {![string is digit -strict $hold] || ![llength $argv]} {
    stop "usage: checks/proof_sweep.tcl -hold N \[-misses FILE\] FOLDER..."
}
if {![file isfile [dict get $parsed misses]]} {
    stop "no list of misses [dict get $parsed misses]"
}

# Read every point, named after its folder
set points {}
foreach folder $argv {
    if {[catch {ragbias::sweep::figures [file join $folder proof.txt]} figures]} {
        stop [regsub {^proof sweep: } $figures {}]
    }
    lappend points [file tail $folder] $figures
}
lassign [ragbias::sweep::summary $points] lines holding missed
foreach line $lines {
    puts "proof sweep: $line"
}

# Hold the count, and let a missed point stand only where it is listed
set handle [open [dict get $parsed misses]]
set listed [lmap line [split [read $handle] \n] {lindex $line 0}]
close $handle
set status 0
foreach name $missed {
    if {"proof_sweep-$name" in $listed} {
        puts "proof sweep: $name misses, a listed miss"
    } else {
        puts "proof sweep: $name misses and is not listed in [dict get $parsed misses] as proof_sweep-$name"
        set status 1
    }
}
if {$holding < $hold} {
    puts "proof sweep: $holding points hold, fewer than the $hold needed"
    set status 1
}
exit $status
