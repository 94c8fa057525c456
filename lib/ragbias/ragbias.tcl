# ragbias package
package provide ragbias 0.1

namespace eval ragbias {
    variable library [file dirname [file normalize [info script]]]
    variable commands {
        tile           {tile.tcl     ragbias::tile::main}
        {diode extract} {diode.tcl ragbias::diode::main}
        {varactor fit}  {}
        {arm size}      {arm.tcl   ragbias::arm::main}
        {driver size}   {driver.tcl ragbias::driver::main}
    }
}

# Report a user error
proc ragbias::fail {message} {
    return -code error -errorcode {RAGBIAS USAGE} $message
}

proc ragbias::say {command message} {
    puts "$command: $message"
    flush stdout
}

# Find the kit's folder
proc ragbias::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set kit sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set kit $::env(PDK)
    }
    return [list $kit [file join $::env(PDK_ROOT) $kit]]
}

# Find the kit's Magic set-up
proc ragbias::pdk {} {
    lassign [kit] kit root
    set magicrc [file join $root libs.tech magic $kit.magicrc]
    if {![file isfile $magicrc]} {
        fail "no Magic set-up for $kit under PDK_ROOT ($magicrc)"
    }
    return [dict create kit $kit root $root magicrc $magicrc]
}

# Take -name value pairs
proc ragbias::options {command arguments defaults} {
    set result $defaults
    if {[llength $arguments] % 2} {
        fail "$command: options come in pairs of -name value"
    }
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            fail "$command: unknown option $name (known: -[join [dict keys $defaults] { -}])"
        }
        dict set result $key $value
    }
    return $result
}

proc ragbias::positive_integer {command name value} {
    if {![string is digit -strict $value] || [scan $value %d] < 1} {
        fail "$command: $name must be a positive integer, not '$value'"
    }
    return [scan $value %d]
}

proc ragbias::usage {} {
    variable commands
    return "usage: ragbias COMMAND ... where COMMAND is [join [dict keys $commands] {, }]"
}

# Dispatch a command line
proc ragbias::main {arguments} {
    variable commands
    variable library
    foreach name [dict keys $commands] {
        set words [llength $name]
        if {[lrange $arguments 0 [expr {$words - 1}]] ne $name} {
            continue
        }
        set entry [dict get $commands $name]
        if {$entry eq ""} {
            fail "'$name' is not built yet"
        }
        lassign $entry file procedure
        uplevel #0 [list source [file join $library $file]]
        return [$procedure [lrange $arguments $words end]]
    }
    fail [usage]
}
