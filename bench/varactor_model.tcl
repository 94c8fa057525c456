#!/usr/bin/env tclsh
# varactor_model bench
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
source [file join $root lib ragbias varactor.tcl]

proc stop {message} {
    puts stderr "varactor_model: $message"
    exit 1
}

proc progress {message} {
    puts "varactor_model: $message"
    flush stdout
}

foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        stop "$name is not set, so this bench runs only under signoff"
    }
}
if {[llength $argv] != 1} {
    stop "name the kit varactor of the cell, such as sky130_fd_pr__cap_var_hvt"
}
set device [lindex $argv 0]
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# Take the varactor and its size from the cell's netlist
set handle [open $env(SIGNOFF_NETLIST)]
set found [regexp -all -inline -line -nocase {^X\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__cap_var\w*)\s+(.*)$} [read $handle]]
close $handle
if {[llength $found] != 3} {
    stop "the cell's netlist must hold one kit varactor, not [expr {[llength $found] / 3}]"
}
lassign $found -> drawn settings
if {$drawn ne $device} {
    stop "the cell holds $drawn, not $device"
}
if {![regexp -nocase {\mw\s*=\s*([0-9.eE+-]+)} $settings -> width] || ![regexp -nocase {\ml\s*=\s*([0-9.eE+-]+)} $settings -> length]} {
    stop "the varactor of the cell has no w and l ($settings)"
}
set unit [format %gx%g $width $length]
progress "the cell holds $device, w $width um, l $length um"

# Read the fit of this size and corner
set path [file join $root build records [ragbias::record::name $device $unit $corner].json]
if {[catch {ragbias::record::load $path} record]} {
    stop "$record; run ragbias varactor fit -device $device -w $width -l $length -corner $corner first"
}
if {[catch {ragbias::record::require $record $path {kind device corner temp_c module sweep}} message]} {
    stop $message
}
if {[dict get $record kind] ne "varactor" || [dict get $record device] ne $device || [dict get $record corner] ne $corner
        || ![dict exists $record sweep volts_v]} {
    stop "$path is not a varactor record of $device at corner $corner with its sweep"
}
set volts [dict get $record sweep volts_v]

# Sweep the kit device and its compiled model over the biases of the fit, gate against the well
set deck [list "* varactor_model: $device against its compiled model" ".include $env(SIGNOFF_HEADER)" \
    ".temp [dict get $record temp_c]" ".model fitted [dict get $record module]"]
set currents {}
set index 0
foreach volt $volts {
    foreach tag {kit model} {
        lappend deck [format "V%s%d %s%d 0 dc %.10g ac 1" $tag $index $tag $index $volt]
        lappend currents i(V$tag$index)
    }
    lappend deck [format "Xkit%d kit%d 0 0 %s w=%s l=%s" $index $index $device $width $length]
    lappend deck "Nmodel$index model$index 0 fitted"
    incr index
}
lappend deck {*}[ragbias::varactor::control] "ac lin 1 $ragbias::varactor::cv_frequency $ragbias::varactor::cv_frequency" \
    "wrdata cv.txt [join $currents]"
set work [file join $folder cv]
progress "C-V sweep of [llength $volts] biases at [dict get $record temp_c] C in $work"
if {[catch {ragbias::spice::run varactor_model $work cv [concat $deck [ragbias::spice::finish]] {cv.txt}} message]} {
    stop $message
}
if {[catch {ragbias::spice::table varactor_model [file join $work cv.txt] [expr {1 + 2 * [llength $currents]}]} rows]} {
    stop $rows
}
set values [ragbias::varactor::capacitances [lindex $rows 0] $ragbias::varactor::cv_frequency]

# Compare the two curves
set kit {}
set model {}
foreach {reference value} $values {
    lappend kit $reference
    lappend model $value
}
if {[catch {ragbias::varactor::deviation $volts $kit $model} worst]} {
    stop $worst
}
lassign $worst cv_error where
lassign [ragbias::varactor::ratio_error $kit $model] ratio_error kit_ratio model_ratio
progress [format "worst difference %.3f%% of Cmax at %g V, Cmax/Cmin %.4f for the kit and %.4f for the model" \
    $cv_error $where $kit_ratio $model_ratio]
puts [format "cv_error_pct = %.4f" $cv_error]
puts [format "ratio_error_pct = %.4f" $ratio_error]
