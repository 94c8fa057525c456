# ragbias arm size
foreach part {diode tile} {
    source [file join $::ragbias::library $part.tcl]
}

namespace eval ragbias::arm {
    # Cuts that Magic places in a via box: size, space and border, nm
    variable cut_rules {
        via1 {150 170 55}
        via2 {200 200 40}
    }
}

# Cuts in one via box
proc ragbias::arm::cuts {via box} {
    variable cut_rules
    lassign [dict get $cut_rules $via] size space border
    lassign $box x1 y1 x2 y2
    set count 1
    foreach length [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
        set count [expr {$count * max(1, int(floor(($length - 2 * $border + $space) / double($size + $space))))}]
    }
    return $count
}

# Wiring resistance of each strap, referred to the array's current
proc ragbias::arm::wiring {plan sheets} {
    set count [dict get $plan count]
    set columns [dict get $plan columns]
    set result [dict create]
    foreach strap [dict get $plan straps] {
        set total 0.0

        # One via1 a unit, each carrying 1/N
        foreach via [dict get $strap vias] {
            set total [expr {$total + [dict get $sheets via1] / [cuts via1 [lindex $via 1]] / double($count) / $count}]
        }

        # Met2 rail of each row, fed at the spine
        lassign [dict get $strap spine] spine_x1 spine_y1 spine_x2 spine_y2
        set spine_x [expr {($spine_x1 + $spine_x2) / 2.0}]
        set rows {}
        foreach rail [dict get $strap rails] crossing [dict get $strap crossings] {
            lassign $rail x1 y1 x2 y2
            set width [expr {$y2 - $y1}]
            set taps {}
            foreach via [dict get $strap vias] {
                lassign [lindex $via 1] u1 v1 u2 v2
                if {$v1 >= $y1 && $v2 <= $y2} {
                    lappend taps [expr {abs(($u1 + $u2) / 2.0 - $spine_x)}]
                }
            }
            set taps [lsort -real $taps]
            set beyond [llength $taps]
            set from 0.0
            foreach tap $taps {
                set share [expr {$beyond / double($count)}]
                set total [expr {$total + [dict get $sheets met2] * ($tap - $from) / $width * $share * $share}]
                set from $tap
                incr beyond -1
            }

            # Via2 where the rail meets the spine
            set share [expr {[llength $taps] / double($count)}]
            set total [expr {$total + [dict get $sheets via2] / [cuts via2 $crossing] * $share * $share}]
            lappend rows [list [expr {($y1 + $y2) / 2.0}] [llength $taps]]
        }

        # Met3 spine, fed at its label in the middle
        set width [expr {$spine_x2 - $spine_x1}]
        set middle [expr {($spine_y1 + $spine_y2) / 2.0}]
        foreach side {above below} {
            set branch [lmap row $rows {
                lassign $row height taps
                if {($side eq "above") != ($height > $middle)} continue
                list [expr {abs($height - $middle)}] $taps
            }]
            set branch [lsort -real -index 0 $branch]
            set beyond [tcl::mathop::+ 0 {*}[lmap row $branch {lindex $row 1}]]
            set from 0.0
            foreach row $branch {
                lassign $row distance taps
                set share [expr {$beyond / double($count)}]
                set total [expr {$total + [dict get $sheets met3] * ($distance - $from) / $width * $share * $share}]
                set from $distance
                incr beyond -$taps
            }
        }
        dict set result [dict get $strap name] $total
    }
    return $result
}

# Anode island of the leaf, um
proc ragbias::arm::island {layout} {
    set boxes {}
    foreach layer {pdiode ndiode pdiodec ndiodec} {
        if {[dict exists $layout layers $layer]} {
            lappend boxes {*}[dict get $layout layers $layer]
        }
    }
    if {![llength $boxes]} {
        ragbias::fail "arm size: leaf [dict get $layout path] has no diode island"
    }
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}]]
}

# Device of the leaf's schematic
proc ragbias::arm::leaf_device {path} {
    if {![file isfile $path]} {
        ragbias::fail "arm size: no schematic $path for the leaf"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices [lsort -unique [regexp -all -inline {sky130_fd_pr__diode_\w+} $text]]
    if {[llength $devices] != 1} {
        ragbias::fail "arm size: $path must hold one kind of kit diode, not [llength $devices]"
    }
    return [lindex $devices 0]
}

# Command line of ragbias arm size
proc ragbias::arm::main {arguments} {
    set command "arm size"
    set settings [ragbias::record::settings]
    set options [ragbias::options $command $arguments $settings]
    set cells [ragbias::positive_integer $command -cells [dict get $options cells]]
    lassign [ragbias::unit::size $command [dict get $options unit]] width length
    set unit [ragbias::unit::tag $width $length]
    set device [dict get $options device]
    set corner [dict get $options corner]
    set folder [dict get $settings records]

    # Choose the record
    set paths [ragbias::record::find $folder $unit $corner $device]
    if {![llength $paths]} {
        set which [expr {$device eq "" ? "" : " of $device"}]
        ragbias::fail "$command: no record$which for a $unit unit at corner $corner in $folder (run ragbias diode extract first)"
    }
    if {[llength $paths] > 1} {
        set devices [lmap path $paths {dict get [ragbias::record::load $path] device}]
        ragbias::fail "$command: [llength $paths] records could serve a $unit unit at corner $corner ([join $devices {, }]), so name one with -device or in ragbias.settings"
    }
    set path [lindex $paths 0]
    set record [ragbias::record::load $path]
    ragbias::record::require $record $path {device rs_ohm cj0_f temp_c} $command
    set device [dict get $record device]

    # Check the leaf against the record
    set leaf [dict get $settings leaf]
    set layout [ragbias::mag::read [file join mag $leaf.mag]]
    set drawn [leaf_device [file join netlist $leaf.spice]]
    if {$drawn ne $device} {
        ragbias::fail "$command: leaf $leaf holds $drawn, not $device of $path"
    }
    lassign [island $layout] drawn_width drawn_length
    if {abs($drawn_width - $width) > 0.0015 || abs($drawn_length - $length) > 0.0015} {
        ragbias::fail "$command: leaf $leaf has a $drawn_width x $drawn_length um island, not $width x $length"
    }

    # Wiring of the tiled array
    set kit [ragbias::card::load $corner]
    set sheets [ragbias::card::resistance $kit [dict get $record temp_c]]
    set plan [ragbias::tile::plan $layout $cells "" [ragbias::tile::array_name $leaf]]
    set wiring [wiring $plan $sheets]
    set wire [tcl::mathop::+ 0.0 {*}[dict values $wiring]]

    set unit_rs [dict get $record rs_ohm]
    set rs [expr {$unit_rs / $cells + $wire}]
    set cj0 [expr {$cells * [dict get $record cj0_f]}]
    set fco [ragbias::diode::fco $rs $cj0]

    ragbias::say $command "$cells units of $device, $unit um, corner $corner, from $path"
    ragbias::say $command "[dict get $plan rows] rows of [dict get $plan columns], as ragbias tile draws [dict get $plan name]"
    puts [format "  %-14s %10s  %s" figure value unit]
    puts [format "  %-14s %10.3f  %s" "Rs of units" [expr {$unit_rs / $cells}] ohm]
    dict for {name value} $wiring {
        puts [format "  %-14s %10.3f  %s" "$name wiring" $value ohm]
    }
    puts [format "  %-14s %10.3f  %s" Rs $rs ohm]
    puts [format "  %-14s %10.3f  %s" Cj0 [expr {$cj0 * 1e15}] fF]
    puts [format "  %-14s %10.4f  %s" fco [expr {$fco / 1e12}] THz]

    # Record the array
    set name [ragbias::tile::array_name $leaf]-$cells-[ragbias::record::name $device $unit $corner]
    set output [file join $folder $name.json]
    set temporary [ragbias::record::write $output [json::write object \
        {*}[ragbias::record::words [list kind array device $device unit $unit corner $corner unit_record [file tail $path]]] \
        {*}[ragbias::record::figures [list cells $cells rows [dict get $plan rows] columns [dict get $plan columns]]] \
        wiring_ohm [json::write object {*}[ragbias::record::figures $wiring]] \
        {*}[ragbias::record::figures [list rs_ohm $rs cj0_f $cj0 fco_hz $fco]]]]
    file rename -force $temporary $output
    ragbias::say $command "wrote $output"
}
