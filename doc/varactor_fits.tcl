#!/usr/bin/env tclsh
# Fits of one varactor record, for the user guide's table
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
source [file join $root lib ragbias varactor.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/varactor_fits.tcl build/records/DEVICE-WxL-CORNER.json"
    exit 1
}
set record [ragbias::record::load [lindex $argv 0]]
set volts [dict get $record sweep volts_v]
set kit [dict get $record sweep capacitance_f]
lassign [ragbias::varactor::extremes $kit] cmin cmax

# Print one fit's worst deviation and ratio error
proc report {name p} {
    global volts kit
    set model [lmap volt $volts {ragbias::varactor::capacitance $p $volt}]
    lassign [ragbias::varactor::deviation $volts $kit $model] worst where
    lassign [ragbias::varactor::ratio_error $kit $model] ratio
    puts [format "| %s | %.3f | %.3f | %.3f%% at %g V | %.2f%% |" $name [lindex $p 2] [lindex $p 3] $worst $where $ratio]
}

puts "| fit | V0 (V) | V1 (V) | worst difference of C, of Cmax | Cmax/Cmin error |"
puts "| --- | --- | --- | --- | --- |"

# Least squares alone
set saved $ragbias::varactor::exponents
set ragbias::varactor::exponents {}
report "least squares" [ragbias::varactor::parameters [ragbias::varactor::fit $volts $kit]]
set ragbias::varactor::exponents $saved

# The tool's fit, reweighted towards the worst point
set fit [ragbias::varactor::fit $volts $kit]
report "the tool's ([dict get $fit method])" [ragbias::varactor::parameters $fit]

# The tool's V0 and V1 with C0 and C1 pinned to the kit's Cmin and Cmax at the ends of the sweep
set p [ragbias::varactor::parameters $fit]
set low [expr {tanh(([lindex $volts 0] - [lindex $p 2]) / [lindex $p 3])}]
set high [expr {tanh(([lindex $volts end] - [lindex $p 2]) / [lindex $p 3])}]
set c1 [expr {($cmax - $cmin) / ($high - $low)}]
set c0 [expr {$cmax - $c1 * $high}]
report "ends pinned to the kit's Cmin and Cmax" [list $c0 $c1 [lindex $p 2] [lindex $p 3]]
