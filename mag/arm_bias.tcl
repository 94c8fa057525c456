# Assemble arm_bias

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib ragbias wiring.tcl]

# Sizes, um
set top_parameters [dict create \
    cell_gap 3.0 \
    array_gap 3.0 \
    channel_margin 2.0 \
    trunk_gap 1.0 \
    top_margin 1.5 \
    power 3.0 \
    ground 6.0 \
    neck 1.0 \
    riser_space 1.0 \
    signal 0.5 \
    spine_riser 0.34 \
    via1_rise 0.45 \
    via2_rise 1.10 \
    tap_riser 0.5 \
    via_inset 0.1 \
    label_depth 0.5]

# Cut grid of via3 in the GDS output (border, size, spacing), um
set tech_file [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set via3_grid [ragbias::wiring::tech_grid $tech_file VIA3]

# Net layers of the channel, lowest trunk first
set trunk_nets {cathode anode vss vdd nbias}
set trunk_layer [dict create cathode metal4 anode metal4 vss metal4 vdd metal4 nbias metal2]
set trunk_width [dict create cathode ground anode power vss power vdd power nbias signal]
set wide_risers {{cathode driver} {vss driver}}
set power_nets {vdd vss anode cathode}

# Reference pins that the block leaves open, the PTAT and CTAT gates that the distributor taps
set open_pins {gp gc}

# Find the saved file of a cell in the search folders
proc cell_file {cell} {
    global folders
    foreach folder $folders {
        set path [file join $folder $cell.mag]
        if {[file exists $path]} {
            return $path
        }
    }
    error "arm_bias: no $cell.mag in $folders"
}

# Read the port label rectangles of a saved cell, um
proc port_boxes {cell} {
    return [label_boxes [cell_file $cell]]
}

# Read the placements and paint of a saved cell, um
proc cell_contents {cell} {
    lassign [mag_read [cell_file $cell]] text scale
    set uses {}
    foreach {-> child a b c d e f x1 y1 x2 y2} [regexp -all -inline \
            {use (\S+)[^\n]*\n(?:timestamp[^\n]*\n)?transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)\nbox (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text] {
        lappend uses [list $child [expr {($c + $x1) * $scale}] [expr {($f + $y1) * $scale}] \
            [expr {($c + $x2) * $scale}] [expr {($f + $y2) * $scale}]]
    }
    set paint [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend paint $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return [list $uses $paint]
}

# Map a point of a placed cell to the top cell; placement is {x y mirror bx1 bx2}
proc to_top {placement x y} {
    lassign $placement dx dy mirror bx1 bx2
    if {$mirror} {
        return [list [expr {$bx1 + $bx2 - $dx - $x}] [expr {$dy + $y}]]
    }
    return [list [expr {$dx + $x}] [expr {$dy + $y}]]
}

# Map a rectangle of a placed cell to the top cell
proc box_to_top {placement x1 y1 x2 y2} {
    lassign [to_top $placement $x1 $y1] a1 b1
    lassign [to_top $placement $x2 $y2] a2 b2
    return [list [expr {min($a1, $a2)}] [expr {min($b1, $b2)}] [expr {max($a1, $a2)}] [expr {max($b1, $b2)}]]
}

# Count the squares of a riser between two heights, its neck included
proc riser_squares {riser low high} {
    lassign $riser x1 x2 y1 y2 neck_x1 neck_x2 neck_y
    set neck [expr {max(0.0, min($high, $neck_y) - max($low, $y1))}]
    set body [expr {max(0.0, min($high, $y2) - max($low, $neck_y))}]
    return [expr {$neck / ($neck_x2 - $neck_x1) + $body / ($x2 - $x1)}]
}

# Paint a via area over the overlap of two wires, inset from its edges; return its cut count
proc via_area {layer grid inset x1 y1 x2 y2} {
    set a1 [on_grid [expr {$x1 + $inset}]]
    set b1 [on_grid [expr {$y1 + $inset}]]
    set a2 [on_grid [expr {$x2 - $inset}]]
    set b2 [on_grid [expr {$y2 - $inset}]]
    paint_box $layer $a1 $b1 $a2 $b2
    return [expr {[ragbias::wiring::cuts {*}$grid [expr {$a2 - $a1}]] * [ragbias::wiring::cuts {*}$grid [expr {$b2 - $b1}]]}]
}

proc arm_bias_draw {parameters} {
    global trunk_nets trunk_layer trunk_width wide_risers power_nets open_pins via3_grid tech_file source env
    dict with parameters {}
    fresh_cell arm_bias

    # Read the ports of the cells
    set reference_ports [port_boxes reference]
    set driver_ports [port_boxes driver]
    set array_ports [port_boxes diode_array]
    lassign [cell_contents diode_array] array_uses array_paint

    # Size the cells by placing them at the origin
    foreach {cell name} {reference Xref driver Xdriver diode_array Xarray} {
        set bounds [place_cell $cell $name 0 0]
        dict set size $cell $bounds
        select cell $name
        delete
    }
    lassign [dict get $size reference] rx1 ry1 rx2 ry2
    lassign [dict get $size driver] dx1 dy1 dx2 dy2
    lassign [dict get $size diode_array] ax1 ay1 ax2 ay2

    # Put the reference and the array on the side of the driver nearer its cathode port
    lassign [dict get $driver_ports cathode] layer cx1 cy1 cx2 cy2
    set cathode_left [expr {($cx1 + $cx2) / 2 < ($dx1 + $dx2) / 2}]
    if {$cathode_left} {
        set reference_x [on_grid [expr {-$rx1}]]
        set driver_x [on_grid [expr {$reference_x + $rx2 + $cell_gap - $dx1}]]
        set array_x [on_grid [expr {$driver_x + $dx1 - $array_gap - $ax2}]]
        set mirror 0
    } else {
        set driver_x [on_grid [expr {-$dx1}]]
        set reference_x [on_grid [expr {$driver_x + $dx2 + $cell_gap - $rx1}]]
        set array_x [on_grid [expr {$driver_x + $dx2 + $array_gap - $ax1}]]
        set mirror 1
    }
    set reference_y [on_grid [expr {-$ry1}]]
    set driver_y [on_grid [expr {-$dy1}]]
    set driver_top [expr {$driver_y + $dy2}]
    set reference_top [expr {$reference_y + $ry2}]
    set array_y [on_grid [expr {max($driver_top - $ay2, $reference_top + $channel_margin - $ay1)}]]

    # Place the cells
    set bounds [place_cell reference Xref $reference_x $reference_y]
    set reference_place [list $reference_x $reference_y 0 0 0]
    set bounds [place_cell driver Xdriver $driver_x $driver_y]
    set driver_place [list $driver_x $driver_y 0 0 0]
    if {$mirror} {
        set bounds [place_cell diode_array Xarray $array_x $array_y {sideways}]
    } else {
        set bounds [place_cell diode_array Xarray $array_x $array_y]
    }
    set array_place [list $array_x $array_y $mirror [lindex $bounds 0] [lindex $bounds 2]]
    foreach {cell place} [list reference $reference_place driver $driver_place diode_array $array_place] {
        puts "arm_bias: placed $cell at [format {%.3f %.3f} {*}[lrange $place 0 1]][expr {[lindex $place 2] ? " mirrored" : ""}]"
    }

    # Collect the pins as {net source x1 x2 y}, their bottom on the cell edge
    set pins {}

    # Take the reference spines up to metal3 above its top edge.
    # Their 0.70 um pitch leaves room for 0.34 um metal3 only, which is enough for the reference's own current.
    set via1_y [expr {$reference_top + $via1_rise}]
    set via2_y [expr {$reference_top + $via2_rise}]
    dict for {net port} $reference_ports {
        if {$net in $open_pins} {
            continue
        }
        lassign [box_to_top $reference_place {*}[lrange $port 1 end]] x1 y1 x2 y2
        set x [on_grid [expr {($x1 + $x2) / 2}]]
        paint_box metal1 $x1 $y1 $x2 [expr {$via1_y + 0.16}]
        via1_at $x $via1_y
        wire metal2 0.32 $x $via1_y $x $via2_y
        paint_pad metal2 $x $via2_y 0.38
        paint_pad via2 $x $via2_y 0.28
        set half [expr {$spine_riser / 2}]
        lappend pins [list $net reference [expr {$x - $half}] [expr {$x + $half}] [expr {$via2_y - 0.17}]]
    }

    # Start the driver risers on its port stubs
    dict for {net port} $driver_ports {
        lassign [box_to_top $driver_place {*}[lrange $port 1 end]] x1 y1 x2 y2
        if {[lindex $port 0] ne "metal3"} {
            error "arm_bias: driver port $net is on [lindex $port 0], not metal3"
        }
        lappend pins [list $net driver $x1 $x2 $y2]
    }

    # Start the array risers on the tops of its metal3 spines
    foreach net {anode cathode} {
        lassign [box_to_top $array_place {*}[lrange [dict get $array_ports $net] 1 end]] lx1 ly1 lx2 ly2
        set spine_x1 1e9
        set spine_x2 -1e9
        set spine_y2 -1e9
        foreach rect [dict get $array_paint metal3] {
            lassign [box_to_top $array_place {*}$rect] x1 y1 x2 y2
            if {$x1 <= $lx1 && $x2 >= $lx2} {
                set spine_x1 [expr {min($spine_x1, $x1)}]
                set spine_x2 [expr {max($spine_x2, $x2)}]
                set spine_y2 [expr {max($spine_y2, $y2)}]
            }
        }
        set x [expr {($spine_x1 + $spine_x2) / 2}]
        lappend pins [list $net diode_array [on_grid [expr {$x - $power / 2}]] [on_grid [expr {$x + $power / 2}]] $spine_y2]
    }

    # Tap the ring of the middle unit in the top row of the array, above its metal2
    set row_top -1e9
    foreach use $array_uses {
        set row_top [expr {max($row_top, [lindex $use 4])}]
    }
    set row {}
    foreach use $array_uses {
        if {abs([lindex $use 4] - $row_top) < 0.001} {
            lappend row [expr {([lindex $use 1] + [lindex $use 3]) / 2}]
        }
    }
    set row [lsort -real $row]
    set tap_x [lindex $row [expr {[llength $row] / 2}]]
    foreach rect [concat [dict get $array_paint metal2] [dict get $array_paint metal3]] {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $tap_x + 1.0 && $x2 > $tap_x - 1.0 && $y2 > $row_top - 0.5} {
            error "arm_bias: the array ring is not clear of metal at x $tap_x"
        }
    }
    lassign [to_top $array_place $tap_x $row_top] tap_x tap_y
    set tap_x [on_grid $tap_x]
    paint_box metal1 [expr {$tap_x - 0.2}] [expr {$tap_y - 0.17}] [expr {$tap_x + 0.2}] [expr {$tap_y + 0.6}]
    via1_at $tap_x [expr {$tap_y + 0.4}]
    wire metal2 0.32 $tap_x [expr {$tap_y + 0.4}] $tap_x [expr {$tap_y + 1.05}]
    via2_at $tap_x [expr {$tap_y + 1.05}]
    set half [expr {$tap_riser / 2}]
    lappend pins [list vss diode_array [expr {$tap_x - $half}] [expr {$tap_x + $half}] [expr {$tap_y + 1.05}]]

    # Widen the driver risers of the ground path into the free space beside them, above a neck
    # of the port width, so that the driver's own metal3 near its top edge keeps its spacing.
    set necks [dict create]
    foreach key $wide_risers {
        set index 0
        foreach pin $pins {
            if {[lrange $pin 0 1] eq $key} {
                break
            }
            incr index
        }
        lassign [lindex $pins $index] net from x1 x2 y1
        set left -1e9
        set right 1e9
        foreach pin $pins {
            lassign $pin other_net other_from a1 a2
            if {$other_net eq $net && $other_from eq $from} {
                continue
            }
            if {$a2 <= $x1} {
                set left [expr {max($left, $a2 + $riser_space)}]
            }
            if {$a1 >= $x2} {
                set right [expr {min($right, $a1 - $riser_space)}]
            }
        }
        set centre [expr {($x1 + $x2) / 2}]
        set wide_x1 [on_grid [expr {min($x1, max($left, $centre - $ground / 2))}]]
        set wide_x2 [on_grid [expr {max($x2, min($right, $centre + $ground / 2))}]]
        dict set necks $key [list $x1 $x2 [expr {$y1 + $neck}]]
        lset pins $index [list $net $from $wide_x1 $wide_x2 $y1]
    }

    # Refuse risers of different nets that would short or crowd each other
    foreach pin $pins {
        lassign $pin net from x1 x2
        foreach other $pins {
            lassign $other other_net other_from a1 a2
            if {$other_net ne $net && $a1 < $x2 + 0.3 && $a2 > $x1 - 0.3} {
                error "arm_bias: the $net riser of $from comes within 0.3 um of the $other_net riser of $other_from"
            }
        }
    }

    # Stack the trunks above the highest cell
    set floor -1e9
    foreach pin $pins {
        set floor [expr {max($floor, [lindex $pin 4])}]
    }
    set y [on_grid [expr {$floor + $channel_margin}]]
    set trunk_y [dict create]
    foreach net $trunk_nets {
        set width [set [dict get $trunk_width $net]]
        dict set trunk_y $net [list $y [expr {$y + $width}]]
        set y [expr {$y + $width + $trunk_gap}]
    }
    set top [on_grid [expr {$y - $trunk_gap + $top_margin}]]

    # Draw the trunks across their pins
    foreach net $trunk_nets {
        set left 1e9
        set right -1e9
        foreach pin $pins {
            lassign $pin pin_net from x1 x2
            if {$pin_net eq $net} {
                set left [expr {min($left, $x1)}]
                set right [expr {max($right, $x2)}]
            }
        }
        lassign [dict get $trunk_y $net] y1 y2
        paint_box [dict get $trunk_layer $net] $left $y1 $right $y2
        dict set trunk_x $net [list $left $right]
    }

    # Raise every pin to its trunk, or to the top edge for the top-level pins
    set top_pins [dict create]
    set cuts [dict create]
    foreach pin $pins {
        lassign $pin net from x1 x2 y1
        if {($from eq "driver" && $net in {vdd vss on}) || ($from eq "reference" && $net in {trim0 trim1 trim2})} {
            set y2 $top
            dict set top_pins $net [list $x1 $x2]
        } elseif {[dict exists $trunk_y $net]} {
            set y2 [lindex [dict get $trunk_y $net] 1]
        } else {
            error "arm_bias: no trunk for $net of $from"
        }
        set neck_x1 $x1
        set neck_x2 $x2
        set neck_y $y1
        if {[dict exists $necks "$net $from"]} {
            lassign [dict get $necks "$net $from"] neck_x1 neck_x2 neck_y
            paint_box metal3 $neck_x1 $y1 $neck_x2 $neck_y
        }
        paint_box metal3 $x1 $neck_y $x2 $y2
        if {[dict exists $trunk_y $net]} {
            lassign [dict get $trunk_y $net] ty1 ty2
            if {[dict get $trunk_layer $net] eq "metal4"} {
                if {$x2 - $x1 - 2 * $via_inset >= 0.32} {
                    dict set cuts "$net $from" [via_area via3 $via3_grid $via_inset $x1 $ty1 $x2 $ty2]
                } else {
                    paint_pad via3 [on_grid [expr {($x1 + $x2) / 2}]] [on_grid [expr {($ty1 + $ty2) / 2}]] 0.32
                    dict set cuts "$net $from" 1
                }
            } else {
                set x [on_grid [expr {($x1 + $x2) / 2}]]
                set y [on_grid [expr {($ty1 + $ty2) / 2}]]
                paint_pad via2 $x $y 0.28
                paint_box metal3 [expr {min($x1, $x - 0.17)}] [expr {$y - 0.25}] [expr {max($x2, $x + 0.17)}] [expr {$y + 0.25}]
                paint_pad metal2 $x $y 0.38
            }
        }
        dict set risers "$net $from" [list $x1 $x2 $y1 $y2 $neck_x1 $neck_x2 $neck_y]
    }

    # Label the top-level ports in the order of the schematic
    set handle [open [file join $source .. netlist arm_bias.spice]]
    set text [read $handle]
    close $handle
    regexp -line {^\.subckt arm_bias (.*)$} $text -> port_order
    set index 1
    foreach net $port_order {
        if {[dict exists $top_pins $net]} {
            lassign [dict get $top_pins $net] x1 x2
            port_label $net $index metal3 $x1 [expr {$top - $label_depth}] $x2 $top
        } else {
            lassign [dict get $risers "$net diode_array"] x1 x2 y1 y2
            port_label $net $index metal3 $x1 $y1 $x2 [expr {$y1 + $label_depth}]
            dict set label_y $net [expr {$y1 + $label_depth / 2}]
        }
        incr index
    }

    # Mark the nbias trunk for the benches, which probe it
    lassign [dict get $trunk_x nbias] x1 x2
    lassign [dict get $trunk_y nbias] y1 y2
    set x [on_grid [expr {($x1 + $x2) / 2}]]
    box values [format %.3fum $x] [format %.3fum $y1] [format %.3fum [expr {$x + 0.5}]] [format %.3fum $y2]
    label nbias FreeSans 0.1um 0 0 0 c metal2

    # Report the size
    units microns
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    units internal
    select clear
    set width [expr {$bx2 - $bx1}]
    set height [expr {$by2 - $by1}]
    puts "arm_bias: cell [format {%.3f x %.3f} $width $height] um, area [format %.0f [expr {$width * $height}]] um2"

    # Report the wires of the ON current
    foreach net $power_nets {
        dict for {key riser} $risers {
            lassign $key riser_net from
            lassign $riser x1 x2 y1 y2 neck_x1 neck_x2 neck_y
            if {$riser_net eq $net} {
                if {$neck_y > $y1} {
                    puts "arm_bias: $net riser neck from $from, metal3, [format {%.2f um long, %.2f um wide} [expr {$neck_y - $y1}] [expr {$neck_x2 - $neck_x1}]]"
                    set y1 $neck_y
                }
                puts "arm_bias: $net riser from $from, metal3, [format {%.2f um long, %.2f um wide} [expr {$y2 - $y1}] [expr {$x2 - $x1}]]"
            }
        }
        lassign [dict get $trunk_x $net] x1 x2
        lassign [dict get $trunk_y $net] y1 y2
        puts "arm_bias: $net trunk, [dict get $trunk_layer $net], [format {%.2f um long, %.2f um wide} [expr {$x2 - $x1}] [expr {$y2 - $y1}]]"
    }

    # Estimate the ground path from the cathode pin to the driver cathode and from the driver vss to the vss pin
    set metal3_sheet [ragbias::wiring::tech_value $tech_file resist (allm3)/metal3]
    set metal4_sheet [ragbias::wiring::tech_value $tech_file resist (allm4)/metal4]
    set via3_cut [ragbias::wiring::tech_value $tech_file contact via3]
    set array_riser [dict get $risers "cathode diode_array"]
    set driver_riser [dict get $risers "cathode driver"]
    set vss_riser [dict get $risers "vss driver"]
    lassign [dict get $trunk_y cathode] ty1 ty2
    set trunk_middle [expr {($ty1 + $ty2) / 2}]
    set span [expr {abs(([lindex $driver_riser 0] + [lindex $driver_riser 1]) - ([lindex $array_riser 0] + [lindex $array_riser 1])) / 2}]
    set array_cuts [dict get $cuts {cathode diode_array}]
    set driver_cuts [dict get $cuts {cathode driver}]
    set parts [list \
        "array cathode riser" [expr {$metal3_sheet * [riser_squares $array_riser [dict get $label_y cathode] $trunk_middle]}] \
        "array cathode via3, $array_cuts cuts" [expr {$via3_cut / $array_cuts}] \
        "cathode trunk" [expr {$metal4_sheet * $span / ($ty2 - $ty1)}] \
        "driver cathode via3, $driver_cuts cuts" [expr {$via3_cut / $driver_cuts}] \
        "driver cathode riser" [expr {$metal3_sheet * [riser_squares $driver_riser [lindex $driver_riser 2] $trunk_middle]}] \
        "driver vss riser" [expr {$metal3_sheet * [riser_squares $vss_riser [lindex $vss_riser 2] [expr {$top - $label_depth / 2}]]}]]
    set total 0
    foreach {part ohm} $parts {
        puts "arm_bias: rgnd wiring, $part [format %.3f $ohm] ohm"
        set total [expr {$total + $ohm}]
    }
    puts "arm_bias: rgnd wiring [format %.3f $total] ohm, with metal3 [format %.3f $metal3_sheet] ohm/sq, metal4 [format %.3f $metal4_sheet] ohm/sq and via3 [format %.2f $via3_cut] ohm/cut from $tech_file"

    # Add the driver's own ground path and write the sum for the dc bench
    set driver_file [file join [file dirname [cell_file driver]] driver.rgnd]
    if {![file isfile $driver_file]} {
        error "arm_bias: no $driver_file, which mag/driver.tcl writes with the driver"
    }
    set handle [open $driver_file]
    set text [read $handle]
    close $handle
    set lines [list "# Ground-path wiring of arm_bias from the cathode pin to the vss pin, calculated from the kit's" \
        "# sheet and via resistances in $tech_file; written by mag/arm_bias.tcl" \
        "top_ohm = [format %.4f $total]"]
    foreach net {cathode vss} {
        if {![regexp -line "^${net}_ohm = (\\S+)\$" $text -> ohm] || ![string is double -strict $ohm]} {
            error "arm_bias: $driver_file holds no number for ${net}_ohm"
        }
        puts "arm_bias: rgnd wiring, driver $net [format %.3f $ohm] ohm"
        lappend lines "driver_${net}_ohm = $ohm"
        set total [expr {$total + $ohm}]
    }
    lappend lines "wiring_ohm = [format %.4f $total]"
    set handle [open arm_bias.rgnd w]
    puts $handle [join $lines \n]
    close $handle
    puts "arm_bias: ground path wiring [format %.3f $total] ohm in all, written to [file join [pwd] arm_bias.rgnd]"

    drc_report arm_bias
    save_cell arm_bias mag/arm_bias.tcl
}

# Save from inside the output folder, build/mag unless MAG_OUT names another, so that the cells keep their names
set source [file normalize [file dirname [info script]]]
set built [file join [file dirname $source] build mag]
set output $built
if {[info exists env(MAG_OUT)]} {
    set output [file normalize $env(MAG_OUT)]
}
file mkdir $output
cd $output

# Search the output folder, then the built cells, then the drawn ones
set folders [list $output]
if {$built ne $output} {
    lappend folders $built
}
lappend folders $source
foreach folder [lrange $folders 1 end] {
    addpath $folder
}
units internal
snap internal
drc off
arm_bias_draw $top_parameters
quit -noprompt
