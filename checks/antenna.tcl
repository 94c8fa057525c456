#!/usr/bin/env tclsh
# Antenna check of every laid-out cell
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ragbias
source [file join $root lib ragbias antenna.tcl]

proc stop {message} {
    puts stderr [regsub {^(antenna: )?} $message {antenna: }]
    puts "antenna: FAIL"
    exit 1
}

if {![llength $argv]} {
    stop "usage: checks/antenna.tcl CONFIGURATION..."
}
if {![info exists env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set, so the kit's Magic set-up cannot be found"
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file isfile $magicrc]} {
    stop "no Magic set-up $magicrc"
}
if {[catch {auto_execok magic} magic] || $magic eq ""} {
    stop "no magic on the PATH"
}
cd $root
if {[catch {ragbias::antenna::cells $argv} found]} {
    stop $found
}
lassign $found cells folders

# Check each cell in a run folder of its own
set violations {}
set checked 0
set failed 0
dict for {cell layout} $cells {
    if {![file isfile $layout]} {
        puts "antenna: $cell: no layout $layout"
        incr failed
        continue
    }
    set work [file join $root build antenna $cell]
    file delete -force $work
    file mkdir $work
    set handle [open [file join $work antenna.tcl] w]
    puts $handle [ragbias::antenna::script $cell $layout $folders]
    close $handle
    set log [file join $work antenna.log]
    cd $work
    set status [catch {exec {*}$magic -dnull -noconsole -rcfile $magicrc antenna.tcl < /dev/null > $log 2>@1} message]
    cd $root
    if {$status} {
        puts "antenna: $cell: Magic failed ([lindex [split $message \n] 0]), see $log"
        incr failed
        continue
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[catch {ragbias::antenna::report $cell $text} found]} {
        puts "$found, see $log"
        incr failed
        continue
    }
    foreach violation $found {
        puts "antenna: [ragbias::antenna::line $violation]"
    }
    lappend violations {*}$found
    incr checked
    puts "antenna: $cell: [llength $found] violations"
    flush stdout
}

# Sum up
puts "antenna: [ragbias::antenna::summary $checked $violations]"
if {$failed} {
    puts "antenna: $failed of [dict size $cells] cells could not be checked"
}
if {$failed || [llength $violations]} {
    puts "antenna: FAIL"
    exit 1
}
puts "antenna: PASS"
