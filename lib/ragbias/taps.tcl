# ragbias distributor bench figures
source [file join $::ragbias::library wave.tcl]

namespace eval ragbias::taps {
    variable startup_band 0.02
    variable ramp_end 10e-6
}

# Read a one-row table of wrdata with a single scale column
proc ragbias::taps::row {path count} {
    if {![file isfile $path]} {
        ragbias::fail "$path: no such file"
    }
    set handle [open $path]
    set lines [lmap line [split [read $handle] \n] {expr {[string trim $line] eq "" ? [continue] : $line}}]
    close $handle
    if {[llength $lines] != 1} {
        ragbias::fail "$path holds [llength $lines] rows, not one"
    }
    set tokens [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $tokens] != $count + 1} {
        ragbias::fail "$path has [llength $tokens] columns, not [expr {$count + 1}]"
    }
    foreach token $tokens {
        if {![ragbias::wave::is_number $token]} {
            ragbias::fail "$path: '$token' is not a finite number"
        }
    }
    return [lmap token [lrange $tokens 1 end] {expr {double($token)}}]
}

# Resistance of each feed from its drop at two injected currents; a side is {current drop...}
proc ragbias::taps::feeds {low high} {
    if {[llength $low] != [llength $high] || [llength $low] < 2} {
        ragbias::fail "the two runs give [expr {[llength $low] - 1}] and [expr {[llength $high] - 1}] feeds"
    }
    set step [expr {[lindex $high 0] - [lindex $low 0]}]
    if {$step == 0} {
        ragbias::fail "both runs inject [lindex $low 0] A, so they give no resistance"
    }
    set result {}
    foreach a [lrange $low 1 end] b [lrange $high 1 end] {
        lappend result [expr {($b - $a) / $step}]
    }
    return $result
}

# Start-up of every tap after the ramp, against its value at the full supply
proc ragbias::taps::startup {wave finals} {
    variable startup_band
    variable ramp_end
    set signals {}
    set index 0
    foreach final $finals {
        lappend signals [list tap$index [dict get $wave tap$index] $final]
        incr index
    }
    return [ragbias::wave::slowest_startup [dict get $wave time] $signals $startup_band $ramp_end]
}
