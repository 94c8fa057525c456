#!/usr/bin/env tclsh
# Table of the composite C-V plot: rf's voltage, the block's, the bank's and the predicted capacitance, fF
# Usage: tclsh doc/cv_data.tcl CV_DATA DISTRIBUTOR_RECORD > TABLE
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
foreach part {record cv} {
    source [file join $root lib ragbias $part.tcl]
}

if {$argc != 2} {
    puts stderr "usage: tclsh doc/cv_data.tcl CV_DATA DISTRIBUTOR_RECORD"
    exit 1
}
lassign $argv data_path record_path
if {[catch {
    set curve [ragbias::cv::read $data_path]
    set record [ragbias::record::load $record_path]
    ragbias::record::require $record $record_path {cv}
    set predicted [list [dict get $record cv volts_v] [dict get $record cv block_f]]
    set lines {}
    foreach volt [dict get $curve volts] block [dict get $curve block] bank [dict get $curve bank] {
        lappend lines [format "%.3f %.4f %.4f %.4f" $volt [expr {$block * 1e15}] [expr {$bank * 1e15}] \
            [expr {[ragbias::cv::interpolate {*}$predicted $volt] * 1e15}]]
    }
} message]} {
    puts stderr "cv_data: $message"
    exit 1
}
puts "# rf V, block fF, bank fF, predicted fF, from $data_path and $record_path"
puts [join $lines \n]
