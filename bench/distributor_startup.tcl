#!/usr/bin/env tclsh
# varactor_bias startup bench
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
source [file join $root lib ragbias taps.tcl]

proc stop {message} {
    puts stderr "distributor_startup: [string map {\n { }} $message]"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    stop "SIGNOFF_DIR is not set, so this bench runs only under signoff"
}

# Time the slowest tap against its value at the full supply
if {[catch {
    set finals [dict values [dict remove [ragbias::wave::read [file join $env(SIGNOFF_DIR) final.data] {tap0 tap1 tap2 tap3}] time]]
    set finals [lmap final $finals {lindex $final 0}]
    set wave [ragbias::wave::read [file join $env(SIGNOFF_DIR) startup.data] {tap0 tap1 tap2 tap3}]
    set result [ragbias::taps::startup $wave $finals]
} message]} {
    stop $message
}
dict for {name error} [dict get $result ends] {
    puts [format "%s_end_pct = %.4f" $name $error]
}
if {[dict exists $result outside]} {
    puts stderr "distributor_startup: [join [dict get $result outside] { and }] end outside the band of 2%, so no start-up time is printed"
    exit 0
}
puts [format "tstart_us = %.6f" [expr {[dict get $result tstart] * 1e6}]]
