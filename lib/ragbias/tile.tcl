# ragbias tile
source [file join $::ragbias::library mag.tcl]

namespace eval ragbias::tile {
    # Strap sizes, nm
    variable strap_width 400
    variable spine_width 1000
    variable spine_gap 1000
    variable via1_size 260
    variable via2_length 800
    variable metal2_space 140
}

# Array name from the leaf name
proc ragbias::tile::array_name {leaf} {
    if {[regsub {_unit$} $leaf _array name]} {
        return $name
    }
    return ${leaf}_array
}

# Plan the array without drawing it
proc ragbias::tile::plan {layout count columns name} {
    variable strap_width
    variable spine_width
    variable spine_gap
    variable via1_size
    variable via2_length
    variable metal2_space

    lassign [ragbias::mag::bbox $layout] left bottom right top
    set pitch_x [expr {$right - $left}]
    set pitch_y [expr {$top - $bottom}]
    if {$columns eq ""} {
        set columns [expr {int(ceil(sqrt($count)))}]
    }
    set columns [expr {min($columns, $count)}]
    set rows [expr {($count + $columns - 1) / $columns}]

    # Place units row by row from the bottom
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        lappend units [list [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]]
    }

    # Sort ports into joined and strapped
    set ports [ragbias::mag::ports $layout]
    if {![llength $ports]} {
        ragbias::fail "leaf [dict get $layout path] has no ports"
    }
    set joined {}
    set strapped {}
    foreach port $ports {
        set net [ragbias::mag::net_boxes $layout $port]
        set reach [list 0 0 0 0]
        foreach box $net {
            lassign $box x1 y1 x2 y2
            if {$x1 <= $left} { lset reach 0 1 }
            if {$y1 <= $bottom} { lset reach 1 1 }
            if {$x2 >= $right} { lset reach 2 1 }
            if {$y2 >= $top} { lset reach 3 1 }
        }
        lassign $reach west south east north
        if {($west && $east) || ($south && $north)} {
            lappend joined $port
        } else {
            lappend strapped $port
        }
    }

    # Keep the row straps of different ports apart
    foreach port $strapped {
        lassign [dict get $port box] x1 y1 x2 y2
        set height [expr {($y1 + $y2) / 2}]
        foreach other $strapped {
            lassign [dict get $other box] u1 v1 u2 v2
            if {$other ne $port && abs(($v1 + $v2) / 2 - $height) < $strap_width + $metal2_space} {
                ragbias::fail "tile: the labels of [dict get $port name] and [dict get $other name] are too close in height for separate straps"
            }
        }
    }

    # Plan a met2 strap a row and a met3 spine a strapped port
    set array_width [expr {$columns * $pitch_x}]
    set straps {}
    set side_count [dict create west 0 east 0]
    foreach port $strapped {
        lassign [dict get $port box] x1 y1 x2 y2
        set via_x [expr {($x1 + $x2) / 2 - $left}]
        set via_y [expr {($y1 + $y2) / 2 - $bottom}]
        set side [expr {[llength $straps] % 2 ? "east" : "west"}]
        set order [dict get $side_count $side]
        dict incr side_count $side
        if {$side eq "west"} {
            set spine_right [expr {-$spine_gap - $order * ($spine_width + $spine_gap)}]
            set spine [list [expr {$spine_right - $spine_width}] $spine_right]
        } else {
            set spine_left [expr {$array_width + $spine_gap + $order * ($spine_width + $spine_gap)}]
            set spine [list $spine_left [expr {$spine_left + $spine_width}]]
        }
        lassign $spine spine_x1 spine_x2
        set spine_centre [expr {($spine_x1 + $spine_x2) / 2}]

        set rails {}
        set vias {}
        set crossings {}
        for {set row 0} {$row < $rows} {incr row} {
            set first [expr {$row * $columns}]
            set last [expr {min($count, $first + $columns) - 1}]
            set y [expr {$row * $pitch_y + $via_y}]
            set low [expr {$y - $strap_width / 2}]
            set high [expr {$y + $strap_width / 2}]
            if {$side eq "west"} {
                set end [expr {[lindex $units $last 0] + $via_x + $via1_size / 2}]
                lappend rails [list $spine_x1 $low $end $high]
            } else {
                set start [expr {[lindex $units $first 0] + $via_x - $via1_size / 2}]
                lappend rails [list $start $low $spine_x2 $high]
            }
            lappend crossings [list [expr {$spine_centre - $via2_length / 2}] $low [expr {$spine_centre + $via2_length / 2}] $high]
            for {set index $first} {$index <= $last} {incr index} {
                lassign [lindex $units $index] unit_x unit_y
                set centre_x [expr {$unit_x + $via_x}]
                lappend vias [list $index [list [expr {$centre_x - $via1_size / 2}] [expr {$y - $via1_size / 2}] [expr {$centre_x + $via1_size / 2}] [expr {$y + $via1_size / 2}]]]
            }
        }
        set spine_box [list $spine_x1 [expr {[lindex $rails 0 1] - $spine_width / 2}] $spine_x2 [expr {[lindex $rails end 3] + $spine_width / 2}]]
        lappend straps [dict create name [dict get $port name] side $side spine $spine_box rails $rails vias $vias crossings $crossings]
    }

    # Label joined ports over the first unit
    set labels {}
    foreach port $joined {
        lassign [dict get $port box] x1 y1 x2 y2
        lappend labels [dict create name [dict get $port name] layer [dict get $port layer] \
            box [list [expr {$x1 - $left}] [expr {$y1 - $bottom}] [expr {$x2 - $left}] [expr {$y2 - $bottom}]]]
    }

    return [dict create name $name leaf [file rootname [file tail [dict get $layout path]]] \
        count $count columns $columns rows $rows pitch [list $pitch_x $pitch_y] units $units \
        ports [lmap port $ports {dict get $port name}] \
        joined [lmap port $joined {dict get $port name}] straps $straps labels $labels]
}

# SPICE netlist of the array, from the plan alone
proc ragbias::tile::netlist {plan command} {
    set name [dict get $plan name]
    set ports [dict get $plan ports]
    set lines [list "* $name" "* Generated by: $command" ".subckt $name [join $ports]"]
    for {set index 0} {$index < [dict get $plan count]} {incr index} {
        lappend lines "Xunit$index [join $ports] [dict get $plan leaf]"
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

proc ragbias::tile::um {value} {
    format %.3fum [expr {$value / 1000.0}]
}

proc ragbias::tile::set_box {box} {
    lassign $box x1 y1 x2 y2
    magic::box [um $x1] [um $y1] [um $x2] [um $y2]
}

# Draw the planned array in Magic
proc ragbias::tile::draw {plan folder} {
    magic::snap internal
    magic::load [dict get $plan name]

    # Place the units
    set index 0
    foreach unit [dict get $plan units] {
        lassign $unit x y
        set_box [list $x $y $x $y]
        magic::getcell [dict get $plan leaf] child ll
        magic::identify unit$index
        incr index
    }

    # Draw straps, vias and spines
    foreach strap [dict get $plan straps] {
        foreach rail [dict get $strap rails] {
            set_box $rail
            magic::paint metal2
        }
        foreach via [dict get $strap vias] {
            set_box [lindex $via 1]
            magic::paint via1
        }
        set_box [dict get $strap spine]
        magic::paint metal3
        foreach crossing [dict get $strap crossings] {
            set_box $crossing
            magic::paint via2
        }
        lassign [dict get $strap spine] x1 y1 x2 y2
        set middle [expr {($y1 + $y2) / 2}]
        set_box [list $x1 [expr {$middle - 200}] $x2 [expr {$middle + 200}]]
        magic::label [dict get $strap name] FreeSans 0.4um 0 0 0 c metal3
        magic::port make
    }

    # Label joined ports on their own metal
    foreach label [dict get $plan labels] {
        set_box [dict get $label box]
        magic::paint [dict get $label layer]
        magic::label [dict get $label name] FreeSans 0.1um 0 0 0 c [dict get $label layer]
        magic::port make
    }

    # Number ports as in the leaf
    set index 1
    foreach port [dict get $plan ports] {
        magic::port $port index $index
        incr index
    }
    magic::save [file join $folder [dict get $plan name]]
}

# Require Magic 8.3
proc ragbias::tile::magic_version {} {
    if {[auto_execok magic] eq ""} {
        ragbias::fail "tile: magic is not on PATH"
    }
    if {[catch {exec magic --version < /dev/null 2>@1} version] || ![string match 8.3.* [string trim $version]]} {
        ragbias::fail "tile: Magic 8.3 is needed, 'magic --version' gives '[string trim [lindex [split $version \n] 0]]'"
    }
}

# Command line of ragbias tile
proc ragbias::tile::main {arguments} {
    set options [ragbias::options tile $arguments]
    set leaf [dict get $options leaf]
    if {$leaf eq ""} {
        ragbias::fail "tile: -leaf CELL is required"
    }
    set count [ragbias::positive_integer tile -n [dict get $options n]]
    set columns [dict get $options cols]
    if {$columns ne ""} {
        set columns [ragbias::positive_integer tile -cols $columns]
    }
    set name [dict get $options name]
    if {$name eq ""} {
        set name [array_name $leaf]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        ragbias::fail "tile: array name '$name' is not a plain cell name"
    }
    ragbias::pdk
    set source [file join mag $leaf.mag]
    if {![file isfile $source]} {
        ragbias::fail "tile: unknown leaf $leaf (no $source)"
    }
    set command "ragbias tile [join $arguments]"

    # Plan
    set layout [ragbias::mag::read $source]
    set plan [plan $layout $count $columns $name]
    lassign [dict get $plan pitch] pitch_x pitch_y
    ragbias::say tile "leaf $leaf, pitch [format {%.3f x %.3f} [expr {$pitch_x / 1000.0}] [expr {$pitch_y / 1000.0}]] um, ports [join [dict get $plan ports] {, }]"
    ragbias::say tile "$count units in [dict get $plan rows] rows of [dict get $plan columns]"
    foreach strap [dict get $plan straps] {
        ragbias::say tile "strap [dict get $strap name] to a met3 spine on the [dict get $strap side] side"
    }
    foreach port [dict get $plan joined] {
        ragbias::say tile "port $port joined by abutment"
    }

    # Draw in Magic, in a run folder of its own
    magic_version
    set folder [file join build runs tile-$name-[pid]]
    file delete -force $folder
    ragbias::say tile "drawing in Magic, log in $folder/tile.log"
    ragbias::mag::run tile $folder tile [list \
        [list lappend auto_path [file dirname $ragbias::library]] \
        {package require ragbias} \
        [list source [file join $ragbias::library tile.tcl]] \
        [list path search +[file normalize mag]] \
        [list set plan $plan] \
        [list set folder [file normalize $folder]] \
        {if {[catch {ragbias::tile::draw $plan $folder} message]} {puts "tile failed: $message"} else {puts "tile drawn"}} \
        {quit -noprompt}] "tile drawn"
    set log [file join $folder tile.log]
    set drawn [file join $folder $name.mag]
    if {![file isfile $drawn]} {
        ragbias::fail "tile: Magic did not draw $name, see $log"
    }

    # Check what Magic wrote
    set result [ragbias::mag::read $drawn]
    if {[llength [dict get $result uses]] != $count} {
        ragbias::fail "tile: $drawn holds [llength [dict get $result uses]] units, not $count, see $log"
    }
    set handle [open [file join $folder $name.spice] w]
    puts -nonewline $handle [netlist $plan $command]
    close $handle

    # Move outputs into place
    file mkdir [file join build mag] [file join build netlist]
    file rename -force $drawn [file join build mag $name.mag]
    file rename -force [file join $folder $name.spice] [file join build netlist $name.spice]
    file delete -force $folder
    ragbias::say tile "wrote build/mag/$name.mag and build/netlist/$name.spice"
}
