#!/usr/bin/env tclsh
# varactor_bias distributor_proof bench: the taps and composite C-V of the cv deck against distributor size's record
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
foreach part {record cv taps} {
    source [file join $root lib ragbias $part.tcl]
}

proc stop {message} {
    puts stderr "distributor_proof: [string map {\n { }} $message]"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    stop "SIGNOFF_DIR is not set, so this bench runs only under signoff"
}

# The record's prediction at 27 C, the temperature that the proof rows are run at
set record_path [file join $root build records distributor.json]
if {[catch {
    if {![file isfile $record_path]} {
        ragbias::fail "no $record_path, which make distributor writes"
    }
    set record [ragbias::record::load $record_path]
    ragbias::record::require $record $record_path {kind varactors predicted cv}
    if {[dict get $record kind] ne "distributor"} {
        ragbias::fail "$record_path is not a distributor record"
    }
    set taps ""
    foreach point [dict get $record predicted] {
        if {[dict get $point temp_c] == 27} {
            set taps [dict get $point taps_v]
        }
    }
    if {$taps eq ""} {
        ragbias::fail "$record_path predicts no taps at 27 C"
    }
    set cv [dict get $record cv]
    ragbias::record::require $cv "$record_path's cv" {volts_v block_f}

    # Compare them with the simulated taps and curve
    set simulated [ragbias::taps::row [file join $env(SIGNOFF_DIR) taps.data] [dict get $record varactors]]
    set curve [ragbias::cv::read [file join $env(SIGNOFF_DIR) cv.data]]
    set tap_error [ragbias::cv::tap_error $taps $simulated]
    set cv_error [ragbias::cv::rms_error [list [dict get $cv volts_v] [dict get $cv block_f]] [dict get $curve volts] [dict get $curve block]]
} message]} {
    stop $message
}
puts [format "tap_error_pct = %.6f" $tap_error]
puts [format "cv_error_pct = %.6f" $cv_error]
