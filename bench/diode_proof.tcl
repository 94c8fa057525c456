#!/usr/bin/env tclsh
# diode_proof bench
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
package require json
source [file join $root lib ragbias diode.tcl]

# Every kit diode that the tool can take, the unit's own devices first
set devices [ragbias::unit::supported]

proc stop {message} {
    puts stderr "diode_proof: $message"
    exit 1
}

proc progress {message} {
    puts "diode_proof: $message"
    flush stdout
}

foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        stop "$name is not set, so this bench runs only under signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# Take the unit's junction from the cell's netlist
set handle [open $env(SIGNOFF_NETLIST)]
set junctions [regexp -all -inline -line -nocase {^X\S+\s+\S+\s+\S+\s+(sky130_fd_pr__diode_\w+)\s+(.*)$} [read $handle]]
close $handle
if {[llength $junctions] != 3} {
    stop "the netlist of diode_unit must hold one kit diode, not [expr {[llength $junctions] / 3}]"
}
lassign $junctions -> drawn settings
if {![regexp -nocase {\marea\s*=\s*([0-9.eE+-]+)} $settings -> area]
        || ![regexp -nocase {\m(?:pj|perim)\s*=\s*([0-9.eE+-]+)} $settings -> perimeter]} {
    stop "the diode of diode_unit has no area and perimeter ($settings)"
}
set side [expr {sqrt($area)}]
if {abs(4 * $side - $perimeter) > 0.001 * $perimeter} {
    stop "the diode of diode_unit is not square (area $area um2, perimeter $perimeter um)"
}
set unit [format %gx%g [expr {round($side * 1000) / 1000.0}] [expr {round($side * 1000) / 1000.0}]]
if {$drawn ni $devices} {
    stop "diode_unit holds $drawn, which this bench does not prove"
}
progress "diode_unit holds $drawn, a $unit um junction"

# Extract both devices, each in a folder of its own
set records {}
foreach device $devices {
    set work [file join $folder $device]
    file mkdir $work
    progress "ragbias diode extract -device $device -unit $unit -corner $corner in $work"
    cd $work
    set status [catch {exec tclsh [file join $root bin ragbias] diode extract -device $device -unit $unit -corner $corner > extract.log 2>@1}]
    cd $root
    if {$status} {
        stop "diode extract failed on $device, see [file join $work extract.log]"
    }
    set path [file join $work build records $device-$unit-$corner.json]
    if {![file isfile $path]} {
        stop "diode extract wrote no $path"
    }
    set handle [open $path]
    dict set records $device [json::json2dict [read $handle]]
    close $handle
}

# Run the same one-ports, without their test structure, under the sign-off models
set deck [ragbias::diode::head "diode_proof: Q of each one-port at zero bias" \
    [list ".include $env(SIGNOFF_HEADER)"] [dict get $records [lindex $devices 0] temp_c]]
set currents {}
set index 0
foreach device $devices {
    set record [dict get $records $device]
    if {[dict get $record temp_c] != [dict get $records [lindex $devices 0] temp_c]} {
        stop "the two records were extracted at different temperatures"
    }
    set handle [open [file join $folder $device build records [dict get $record network]]]
    set network [read $handle]
    close $handle
    if {[regsub -all -line {^(\.subckt|\.ends)\s+ragbias_unit\M} $network "\\1 unit$index" network] != 2} {
        stop "the network of $device does not hold one ragbias_unit subcircuit"
    }
    lappend deck $network "Vport$index port$index 0 dc 0 ac 1" "Xport$index port$index 0 unit$index"
    lappend currents i(Vport$index)
    incr index
}
lappend deck {*}[ragbias::diode::control] "ac dec 200 1e10 1e14" "wrdata q.txt [join $currents]"
set work [file join $folder quality]
progress "AC sweep of both one-ports in $work"
if {[catch {ragbias::spice::run diode_proof $work q [concat $deck [ragbias::spice::finish]] {q.txt}} message]} {
    stop $message
}

# Find where Q falls through 1
set rows [ragbias::spice::table diode_proof [file join $work q.txt] [expr {1 + 2 * [llength $devices]}]]
set frequencies [lmap row $rows {lindex $row 0}]
set crossings {}
for {set index 0} {$index < [llength $devices]} {incr index} {
    set real [expr {1 + 2 * $index}]
    set imaginary [expr {2 + 2 * $index}]
    set impedances [lmap row $rows {
        ragbias::fit::cinv [list [expr {-[lindex $row $real]}] [expr {-[lindex $row $imaginary]}]]
    }]
    if {[catch {ragbias::fit::unity_quality $frequencies $impedances} crossing]} {
        stop "[lindex $devices $index]: $crossing"
    }
    lappend crossings $crossing
}

# Compare with the kit's cards and the AC run
set kit [ragbias::card::load $corner]
foreach device $devices crossing $crossings {
    set record [dict get $records $device]
    set card [ragbias::card::diode $kit $device $area $perimeter [dict get $record temp_c]]
    progress "$device: fco [format %.4g [dict get $record fco_hz]] Hz from the tool, Q of 1 at [format %.4g $crossing] Hz"
    foreach {figure extracted expected} [list \
            is_error_pct [dict get $record is_a] [dict get $card is] \
            n_error_pct [dict get $record n] [dict get $card n] \
            cj_error_pct [dict get $record cj0_f] [dict get $card cj0] \
            mj_error_pct [dict get $record bottom mj] [dict get $card mj] \
            fco_error_pct [dict get $record fco_hz] $crossing] {
        puts [format "%s = %.4f" $figure [expr {100.0 * abs($extracted - $expected) / abs($expected)}]]
    }
}
