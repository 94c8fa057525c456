#!/usr/bin/env tclsh
# varactor_bias cv bench: the composite C-V against the bank's
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
source [file join $root lib ragbias cv.tcl]

proc stop {message} {
    puts stderr "distributor_cv: [string map {\n { }} $message]"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    stop "SIGNOFF_DIR is not set, so this bench runs only under signoff"
}

# Print the width ratio, the slope ratio and the dip of the curve that the deck wrote
if {[catch {
    set curve [ragbias::cv::read [file join $env(SIGNOFF_DIR) cv.data]]
    set figures [ragbias::cv::figures [dict get $curve volts] [dict get $curve block] [dict get $curve bank]]
} message]} {
    stop $message
}
foreach name {width_ratio slope_ratio dip} {
    puts [format "%s = %.6f" $name [dict get $figures $name]]
}
