#!/usr/bin/env tclsh
# varactor_bias dc bench, feeds
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
source [file join $root lib ragbias taps.tcl]

proc stop {message} {
    puts stderr "distributor_dc: [string map {\n { }} $message]"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    stop "SIGNOFF_DIR is not set, so this bench runs only under signoff"
}

# Print each feed's resistance from its drops at the two currents
if {[catch {
    set low [ragbias::taps::row [file join $env(SIGNOFF_DIR) feed_low.data] 5]
    set high [ragbias::taps::row [file join $env(SIGNOFF_DIR) feed_high.data] 5]
    set feeds [ragbias::taps::feeds $low $high]
} message]} {
    stop $message
}
foreach ohm $feeds {
    puts [format "feed_kohm = %.6f" [expr {$ohm / 1e3}]]
}
