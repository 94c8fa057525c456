#!/usr/bin/env tclsh
# arm_bias block benches
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
source [file join $root lib ragbias block.tcl]

proc stop {message} {
    global bench
    puts stderr "$bench: [string map {\n { }} $message]"
    exit 1
}

proc progress {message} {
    global bench
    puts "$bench: $message"
    flush stdout
}

set bench [lindex $argv 0]
if {[llength $argv] ni {1 2} || $bench ni {dc switch startup}} {
    set bench block
    stop "usage: block.tcl dc|switch|startup \[DC_DECK\]"
}
set dc_deck [file join $root bench dc.spice]
if {[llength $argv] == 2} {
    set dc_deck [file normalize [lindex $argv 1]]
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        stop "$name is not set, so this bench runs only under signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Zero the kit diodes' series resistance, which stalls every transient of the array
if {[catch {
    set handle [open $env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    lassign [ragbias::netlist::zero_rs $text] text count
    set left [ragbias::netlist::unzeroed $text]
    set text [ragbias::netlist::with_cell $text mirror_unit [file join $root netlist mirror_unit.spice]]
} message]} {
    stop "$env(SIGNOFF_NETLIST): $message"
}
if {[llength $left]} {
    stop "the kit diode [lindex $left 0] is left without rs_int=0, so no run is made"
}
set cells [file join $folder zeroed.spice]
set handle [open $cells w]
puts $handle $text
close $handle
progress "set rs_int=0 on $count kit diode instance lines of $env(SIGNOFF_NETLIST)"

# Probe the array between anode and cathode
if {[catch {ragbias::netlist::probes $text $ragbias::block::top $ragbias::block::instance anode cathode} probes]} {
    stop $probes
}
if {![llength $probes]} {
    stop "no kit diode of $ragbias::block::top lies between anode and cathode"
}
progress "the array current is the sum of [llength $probes] kit diodes"

# Run one deck in a folder of its own
proc run {name path parameters outputs} {
    global folder cells probes env
    if {[catch {
        set parts [ragbias::block::deck $path]
        set lines [ragbias::block::lines $parts $env(SIGNOFF_HEADER) $cells $parameters $probes]
        set work [file join $folder $name]
        ragbias::spice::run $name $work $name $lines $outputs
    } elapsed]} {
        stop $elapsed
    }
    progress [format "%s run took %.1f s" $name $elapsed]
    return [file join $folder $name]
}

# Operating points and the trim code
set work [run dc $dc_deck {} {}]
if {[catch {
    set log [file join $work dc.log]
    set dc [ragbias::block::figures $log]
    ragbias::record::require $dc $log {ion_ma ioff_ua vrev_v rgnd_ohm iref_ua iarray_off_ua trim_code}
} message]} {
    stop $message
}
if {$bench eq "dc"} {
    if {[catch {ragbias::block::ground_wiring $text [file join $root build mag arm_bias.rgnd]} wiring]} {
        stop $wiring
    }
    lassign $wiring ohm reason
    progress "rgnd: $reason"
    dict set dc rgnd_ohm [expr {[dict get $dc rgnd_ohm] + $ohm}]
    dict for {name value} $dc {
        puts "$name = $value"
    }
    exit 0
}
set code [expr {int([dict get $dc trim_code])}]
set parameters [dict create code0 [expr {$code & 1}] code1 [expr {($code >> 1) & 1}] code2 [expr {($code >> 2) & 1}]]
progress "trim code $code, ON current [dict get $dc ion_ma] mA from the dc run"

# Both edges, timed against the dc currents
if {$bench eq "switch"} {
    set work [run switch [file join $root bench switch.spice] $parameters {switch.data}]
    if {[catch {ragbias::block::switching [file join $work switch.data] $vdd \
            [expr {[dict get $dc ion_ma] * 1e-3}] [expr {[dict get $dc iarray_off_ua] * 1e-6}]} times]} {
        stop $times
    }
    lassign $times ton toff
    puts [format "ton_ns = %.4f" [expr {$ton * 1e9}]]
    puts [format "toff_ns = %.4f" [expr {$toff * 1e9}]]
    exit 0
}

# Start-up from the supply ramp, against the dc currents
set work [run startup [file join $root bench startup.spice] $parameters {startup.data}]
set ion [expr {[dict get $dc ion_ma] * 1e-3}]
if {[catch {
    set result [ragbias::block::startup [file join $work startup.data] 10e-6 $ion [expr {[dict get $dc iref_ua] * 1e-6}]]
    set wave [ragbias::wave::read [file join $work startup.data] {current reference}]
    set peak [ragbias::wave::overshoot [dict get $wave time] [dict get $wave current] $ion 0]
} message]} {
    stop $message
}
dict for {name error} [dict get $result ends] {
    puts [format "%s_end_pct = %.3f" $name $error]
}
puts [format "current_peak_pct = %.3f" [expr {100.0 * $peak}]]
if {[dict exists $result outside]} {
    puts stderr "startup: [join [dict get $result outside] { and }] end outside the band of 5%, so no start-up time is printed"
    exit 0
}
puts [format "tstart_us = %.6f" [expr {[dict get $result tstart] * 1e6}]]
