#!/usr/bin/env tclsh
# reference_startup bench
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
source [file join $root lib ragbias wave.tcl]

set band 0.05

proc stop {message} {
    puts stderr "reference_startup: [string map {\n { }} $message]"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    stop "SIGNOFF_DIR is not set, so this bench runs only under signoff"
}
set data_path [file join $env(SIGNOFF_DIR) startup.data]
set settings_path [file join $env(SIGNOFF_DIR) startup.txt]

# Read the final current and the ramp's end
if {![file isfile $settings_path]} {
    stop "$settings_path: no such file"
}
if {[catch {open $settings_path} handle]} {
    stop "$settings_path: cannot read it ($handle)"
}
set text [read $handle]
close $handle
set settings {}
set number 0
foreach line [split $text \n] {
    incr number
    if {[string trim $line] eq ""} {
        continue
    }
    if {![regexp {^\s*(final_a|ramp_end_s)\s*=\s*(\S+)\s*$} $line -> key value]} {
        stop "$settings_path line $number: '$line' is neither 'final_a = <number>' nor 'ramp_end_s = <number>'"
    }
    if {[dict exists $settings $key]} {
        stop "$settings_path line $number: $key is given twice"
    }
    if {![ragbias::wave::is_number $value]} {
        stop "$settings_path line $number: $key '$value' is not a finite number"
    }
    dict set settings $key [expr {double($value)}]
}
foreach key {final_a ramp_end_s} {
    if {![dict exists $settings $key]} {
        stop "$settings_path has no $key"
    }
}
set final [dict get $settings final_a]
set ramp_end [dict get $settings ramp_end_s]
if {$final == 0} {
    stop "$settings_path: final_a is zero, so the output current has no band to settle in"
}

# Read the output current
if {[catch {ragbias::wave::read $data_path i_copy} wave]} {
    stop $wave
}
set times [dict get $wave time]
set currents [dict get $wave i_copy]

# Report how far the wave ends from the dc value, in every run
set ending [expr {100.0 * abs([lindex $currents end] / $final - 1.0)}]
if {[catch {ragbias::wave::overshoot $times $currents $final [lindex $times 0]} overshoot]} {
    stop "$data_path: $overshoot"
}
puts [format "end_error_pct = %.3f" $ending]
puts [format "overshoot_pct = %.3f" [expr {$overshoot * 100.0}]]

# Time the start-up only for a wave that ends inside the band
if {$ending > 100.0 * $band} {
    puts stderr [format "reference_startup: %s: the output ends %.3g%% from its dc value, outside the band of %g%%, so no start-up time is printed" \
        $data_path $ending [expr {100.0 * $band}]]
    exit 0
}

# Measure from the dc final value, never from the wave's end
if {[catch {ragbias::wave::startup $times $currents $final $band $ramp_end} startup]} {
    stop "$data_path: $startup"
}

# Note the last entry into the band from the ramp's start
set half [expr {$band * abs($final)}]
if {[catch {ragbias::wave::settle $times $currents $final $half [lindex $times 0]} entry]} {
    stop "$data_path: $entry"
}
puts [format "tstart_us = %.6f" [expr {$startup * 1e6}]]
puts [format "settled_us = %.6f" [expr {$entry * 1e6}]]
