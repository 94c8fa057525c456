# ragbias package
package provide ragbias 0.1

namespace eval ragbias {
    variable library [file dirname [file normalize [info script]]]

    # Commands and their options: name, placeholder, default, unit and description
    # A default is required, {value X}, {settings KEY} or {computed TEXT}.
    variable commands {
        tile {
            file tile.tcl
            procedure ragbias::tile::main
            options {
                {-leaf CELL required word {leaf cell, read from mag/CELL.mag}}
                {-n N required count {units in the array}}
                {-cols C {computed {square root of -n, rounded up}} count {units in a row}}
                {-name ARRAY {computed {named after the leaf}} word {array cell, written to build/mag}}
            }
        }
        {diode extract} {
            file diode.tcl
            procedure ragbias::diode::main
            options {
                {-device D required word {kit diode}}
                {-unit WxL required um {island width x length}}
                {-corner C {settings corner} word {process corner}}
                {-vr V {value 3.3} V {deepest reverse bias of the C-V sweep}}
                {-temp T {computed {the card's reference temperature}} C {temperature of the runs}}
                {-keep 1 {value 0} word {1 keeps the run folders}}
            }
        }
        {varactor fit} {
            file varactor.tcl
            procedure ragbias::varactor::main
            options {
                {-device D required word {kit varactor}}
                {-w W {value 5} um {gate width}}
                {-l L {value 0.5} um {gate length}}
                {-corner C {settings corner} word {process corner}}
                {-temp T {computed {the card's reference temperature}} C {temperature of the runs}}
                {-vmin V {value -3} V {lowest gate-to-well bias of the sweep}}
                {-vmax V {value 3} V {highest gate-to-well bias of the sweep}}
                {-keep 1 {value 0} word {1 keeps the run folders}}
            }
        }
        {distributor size} {
            file distributor.tcl
            procedure ragbias::distributor::main
            options {
                {-varactors N required count {varactors on the ladder, a tap each}}
                {-device D required word {kit varactor of the record of varactor fit}}
                {-center V required V {mean of the taps}}
                {-step V {computed {twice the fitted V1}} V {step between taps}}
                {-ivaractor I {value 2.925u} A {ladder current for each varactor}}
                {-units M {value 4} count {devices of the record's size in each varactor}}
                {-unit WxL {value 5x0.5} um {device size of the varactor record}}
                {-row CELL {computed {none, so that rf carries the varactors alone}} word {drawn cell (.mag) of one device of the varactor row, ports rf, well and vss, whose extracted capacitance joins each device}}
                {-corner C {settings corner} word {process corner}}
                {-keep 1 {value 0} word {1 keeps the run folders}}
            }
            note {Values in A and V take SI suffixes (2.925u).}
        }
        {arm size} {
            file arm.tcl
            procedure ragbias::arm::main
            options {
                {-cells N required count {units in the array}}
                {-unit WxL required um {island width x length}}
                {-device D {settings device} word {kit diode of the unit record}}
                {-corner C {settings corner} word {process corner}}
            }
        }
        {driver size} {
            file driver.tcl
            procedure ragbias::driver::main
            options {
                {-ion I required A {ON current of the arm}}
                {-vdd V required V {supply}}
                {-tsw T required s {settling time to allow}}
                {-iref I {value 10u} A {reference current}}
                {-cells N {computed {any, if one array record fits}} count {units in the array}}
                {-device D {settings device} word {kit diode of the array record}}
                {-corner C {settings corner} word {corner of the prediction}}
                {-name CELL {value driver} word {cell of the netlist and record}}
                {-keep 1 {value 0} word {1 keeps the run folders}}
            }
            note {Values in A, V and s take SI suffixes (2m, 20n).}
        }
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

# Take -name value options after the command's table
proc ragbias::options {command arguments {settings {}}} {
    variable commands

    # Load cmdline here rather than with the package, because the benches and the
    # tile script run in Magic load the package without parsing any options.
    package require cmdline
    set table [dict get $commands $command options]
    set known [lmap row $table {lindex $row 0}]

    # Set the defaults
    set optstring {help}
    set result {}
    foreach row $table {
        lassign $row name placeholder default
        set key [string range $name 1 end]
        lappend optstring $key.arg
        switch -- [lindex $default 0] {
            value { dict set result $key [lindex $default 1] }
            settings { dict set result $key [dict get $settings [lindex $default 1]] }
            default { dict set result $key "" }
        }
    }

    # Read the options in order
    while {[llength $arguments]} {
        set word [lindex $arguments 0]
        set status [cmdline::getopt arguments $optstring key value]

        # Refuse the --name and -name=value forms that getopt also takes
        if {$status == 1 && $word ne "-$key"} {
            set status -1
        }
        if {$status == 0 && [string index $word 0] ne "-"} {
            fail "$command: stray word '$word' where an option belongs (known: [join $known])"
        }
        if {$status < 0 && $word eq "-$key" && $word in $known} {
            fail "$command: options come in pairs of -name value"
        }
        if {$status <= 0} {
            fail "$command: unknown option $word (known: [join $known])"
        }
        if {$key eq "help"} {
            return -code error -errorcode {RAGBIAS HELP} [help $command $settings]
        }
        dict set result $key $value
    }
    return $result
}

proc ragbias::number {command name value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number] || abs($number) == Inf} {
        fail "$command: $name must be a number, not '$value'"
    }
    return $number
}

# Read a number with an optional SI suffix
proc ragbias::quantity {command name text} {
    set suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set lower [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $lower -> number suffix]} {
        fail "$command: $name must be a number such as 2m or 2e-3, not '$text'"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $suffixes $suffix]}]
    }
    return $value
}

proc ragbias::positive {command name text} {
    set value [quantity $command $name $text]
    if {$value <= 0} {
        fail "$command: $name must be above zero, not '$text'"
    }
    return $value
}

proc ragbias::positive_integer {command name value} {
    if {![string is digit -strict $value] || [scan $value %d] < 1} {
        fail "$command: $name must be a positive integer, not '$value'"
    }
    return [scan $value %d]
}

proc ragbias::usage {} {
    variable commands
    return "usage: ragbias COMMAND ... where COMMAND is [join [dict keys $commands] {, }] or help"
}

# Usage of one command with its option table
proc ragbias::help {command {settings {}}} {
    variable commands
    variable library
    set entry [dict get $commands $command]
    if {$entry eq ""} {
        return "usage: ragbias $command (not built yet)"
    }
    set table [dict get $entry options]

    # Read the settings of this folder if a default needs them
    if {![dict size $settings] && [lsearch -index {2 0} $table settings] >= 0} {
        if {[info commands ::ragbias::record::settings] eq ""} {
            uplevel #0 [list source [file join $library record.tcl]]
        }
        set settings [ragbias::record::settings]
    }

    # Build the synopsis and the rows
    set synopsis [list usage: ragbias {*}$command]
    set rows [list {option default unit description}]
    foreach row $table {
        lassign $row name placeholder default unit description
        lassign $default kind detail
        switch -- $kind {
            required {
                lappend synopsis $name $placeholder
                set shown required
            }
            value {
                lappend synopsis "\[$name $placeholder\]"
                set shown $detail
            }
            settings {
                lappend synopsis "\[$name $placeholder\]"
                set shown [dict get $settings $detail]
                set written [expr {[info exists ::ragbias::record::file] && [file exists $::ragbias::record::file]}]
                if {!$written} {
                    set shown [expr {$shown eq "" ? "none (no ragbias.settings)" : "$shown (no ragbias.settings)"}]
                } elseif {$shown eq ""} {
                    set shown "none in ragbias.settings"
                } else {
                    append shown " from ragbias.settings"
                }
            }
            computed {
                lappend synopsis "\[$name $placeholder\]"
                set shown $detail
            }
        }
        lappend rows [list $name $shown $unit $description]
    }

    # Pad every column but the last
    set widths {0 0 0}
    foreach row $rows {
        foreach column {0 1 2} {
            lset widths $column [expr {max([lindex $widths $column], [string length [lindex $row $column]])}]
        }
    }
    set lines [list [join $synopsis]]
    foreach row $rows {
        lassign $widths first second third
        lappend lines [format "  %-*s  %-*s  %-*s  %s" $first [lindex $row 0] $second [lindex $row 1] $third [lindex $row 2] [lindex $row 3]]
    }
    if {[dict exists $entry note]} {
        lappend lines "  [dict get $entry note]"
    }
    return [join $lines \n]
}

# Find the command that the words begin with
proc ragbias::command {arguments} {
    variable commands
    foreach name [dict keys $commands] {
        if {[lrange $arguments 0 [llength $name]-1] eq $name} {
            return $name
        }
    }
    return ""
}

# Dispatch a command line
proc ragbias::main {arguments} {
    variable commands
    variable library

    # Print the usage of one command or of all
    if {[lindex $arguments 0] eq "help"} {
        set words [lrange $arguments 1 end]
        if {![llength $words]} {
            puts [join [lmap name [dict keys $commands] {help $name}] \n\n]
        } elseif {[dict exists $commands $words]} {
            puts [help $words]
        } else {
            fail "help: unknown command '[join $words]' (known: [join [dict keys $commands] {, }])"
        }
        return
    }

    # Find the command
    set name [command $arguments]
    if {$name eq ""} {
        fail [usage]
    }
    set rest [lrange $arguments [llength $name] end]
    set entry [dict get $commands $name]
    if {$entry eq ""} {
        if {$rest eq "-help"} {
            puts [help $name]
            return
        }
        fail "'$name' is not built yet"
    }

    # Run the command, or print its usage on -help
    uplevel #0 [list source [file join $library [dict get $entry file]]]
    try {
        [dict get $entry procedure] $rest
    } trap {RAGBIAS HELP} {text} {
        puts $text
    }
}
