# Draw the driver's resistors

# Sizes of the drawing, um
proc drv_rules {} {
    dict create \
        spacing 0.48 \
        side_space 0.60 \
        dummies 1 \
        enclosure 0.10 \
        via1 0.26 \
        via_gap 0.20 \
        track 0.50 \
        track_space 0.30 \
        strap 2.50 \
        strap_space 0.30 \
        ring_space 0.50 \
        ring 0.41 \
        ring_contact 0.17 \
        landing 1.30 \
        landing_half 0.30 \
        port_width 1.30 \
        port_height 1.00 \
        label 0.40 \
        port_pitch 2.00 \
        port_clear 1.00
}

# Draw and save one bare resistor, no guard ring of its own
proc drv_unit_draw {cell device width length generator} {
    fresh_cell $cell
    set unit [resistor_unit_paint $device $width $length]
    puts "$cell: $device w $width l $length, [format {%.3f x %.3f} \
            [expr {2 * [dict get $unit half_width]}] [expr {2 * [dict get $unit half_height]}]] um"
    drc_report $cell
    save_cell $cell $generator
    return $unit
}

# Spread the sense units evenly over the row, mirrored about its centre
proc drv_sense_slots {sense reference} {
    set count [expr {$sense + $reference}]
    set left {}
    for {set index 0} {2 * $index + 1 < $sense} {incr index} {
        lappend left [expr {int(floor(($index + 0.5) * $count / double($sense)))}]
    }
    set slots $left
    if {$sense % 2} {
        lappend slots [expr {($count - 1) / 2}]
    }
    foreach slot [lreverse $left] {
        lappend slots [expr {$count - 1 - $slot}]
    }
    if {[llength [lsort -unique -integer $slots]] != $sense} {
        error "drv_resistors: $sense sense units do not spread over $count slots"
    }
    return $slots
}

# Give a range on one side of a row centre, from its inner and outer offsets
proc drv_side {centre side inner outer} {
    if {$side eq "top"} {
        return [list [expr {$centre + $inner}] [expr {$centre + $outer}]]
    }
    return [list [expr {$centre - $outer}] [expr {$centre - $inner}]]
}

# Fill a box with a via of one level and cover it on both metals
proc drv_via {level x1 y1 x2 y2 enclosure} {
    set lower [dict get {via1 metal1 via2 metal2} $level]
    set upper [dict get {via1 metal2 via2 metal3} $level]
    paint_box $lower $x1 $y1 $x2 $y2
    paint_box $upper $x1 $y1 $x2 $y2
    paint_box $level [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}] [expr {$x2 - $enclosure}] [expr {$y2 - $enclosure}]
}

# Stack vias from metal1 to metal3 on a column, via1 at the inner end and via2 at the
# outer end so that the cuts never stack; return the metal3 span
proc drv_stack {x half inner outer rules} {
    dict with rules {}
    set middle [on_grid [expr {($inner + $outer) / 2.0}]]
    set step [expr {$outer > $inner ? $via_gap / 2.0 : -$via_gap / 2.0}]
    set x1 [expr {$x - $half}]
    set x2 [expr {$x + $half}]
    paint_box metal1 $x1 [expr {min($inner, $outer)}] $x2 [expr {max($inner, $outer)}]
    paint_box metal2 $x1 [expr {min($inner, $outer)}] $x2 [expr {max($inner, $outer)}]
    set near [expr {$middle - $step}]
    set far [expr {$middle + $step}]
    drv_via via1 $x1 [expr {min($inner, $near)}] $x2 [expr {max($inner, $near)}] $enclosure
    drv_via via2 $x1 [expr {min($far, $outer)}] $x2 [expr {max($far, $outer)}] $enclosure
    paint_box metal3 $x1 [expr {min($middle, $outer)}] $x2 [expr {max($middle, $outer)}]
    return [list [expr {min($middle, $outer)}] [expr {max($middle, $outer)}]]
}

# Tie the ring's left side up to a metal3 stub at one height; return the stub
proc drv_ring_stub {y rules} {
    dict with rules {}
    set half [expr {$port_height / 2.0}]
    set via1_x [expr {($ring - $via1) / 2.0}]
    paint_box via1 $via1_x [expr {$y - $half + $enclosure}] [expr {$via1_x + $via1}] [expr {$y + $half - $enclosure}]
    paint_box metal2 0 [expr {$y - $half}] $port_width [expr {$y + $half}]
    drv_via via2 [expr {$ring + $enclosure}] [expr {$y - $half}] $port_width [expr {$y + $half}] $enclosure
    paint_box metal3 0 [expr {$y - $half}] $port_width [expr {$y + $half}]
    return [list [expr {$y - $half}] [expr {$y + $half}]]
}

# Label the ports at the left edge, after checking their heights against each other
proc drv_ports {cell ports rules} {
    dict with rules {}
    foreach {name span} $ports {
        foreach {other other_span} $ports {
            if {$other eq $name} {
                break
            }
            lassign $span y1 y2
            lassign $other_span b1 b2
            set pitch [expr {abs(($y1 + $y2) - ($b1 + $b2)) / 2.0}]
            set clear [expr {max($b1 - $y2, $y1 - $b2)}]
            if {$pitch < $port_pitch - 1e-6 || $clear < $port_clear - 1e-6} {
                error "$cell: ports $other and $name are [format %.3f $pitch] um apart, [format %.3f $clear] um clear"
            }
        }
    }
    set index 1
    foreach {name span} $ports {
        lassign $span y1 y2
        port_label $name $index metal3 0 $y1 $label $y2
        puts "$cell: port $name on metal3 at the left edge, y [format {%.3f to %.3f} $y1 $y2] um"
        incr index
    }
}

# Draw Rsense and Rref as one interleaved row in a guard ring; return the cell size
proc drv_resistors_cell {sizes rules generator} {
    dict with sizes {}
    set unit [drv_unit_draw drv_resistors_unit sky130_fd_pr__res_high_po_1p41 $resistor_width $unit_length $generator]
    dict with unit {}
    dict with rules {}
    set cell drv_resistors
    fresh_cell $cell

    # Lay out the row from the bottom left corner of the ring
    set count [expr {$sense_units + $reference_units + 2 * $dummies}]
    set pitch [expr {2 * $half_width + $spacing}]
    set first_x [expr {$ring + $side_space + $half_width}]
    set width [on_grid [expr {2 * $first_x + ($count - 1) * $pitch}]]
    set pad_middle [expr {($pad_bottom + $pad_top) / 2.0}]
    set track_low [expr {$pad_top + $track_space}]
    set track_high [expr {$track_low + $track}]
    set strap_low [expr {$track_high + $strap_space}]
    set strap_high [expr {$strap_low + $strap}]
    set centre [on_grid [expr {$ring + $ring_space + $strap_high}]]
    set height [expr {2 * $centre}]
    puts "$cell: $sense_units Rsense and $reference_units Rref units, $count in all at [format %.3f $pitch] um,\
            cell [format {%.3f x %.3f} $width $height] um"

    # Share the row out and place the units
    set sense_slots [drv_sense_slots $sense_units $reference_units]
    set reference_slots {}
    for {set slot 0} {$slot < $sense_units + $reference_units} {incr slot} {
        if {$slot ni $sense_slots} {
            lappend reference_slots $slot
        }
    }
    set xs {}
    for {set position 0} {$position < $count} {incr position} {
        lappend xs [on_grid [expr {$first_x + $position * $pitch}]]
    }
    set sense_xs {}
    foreach slot $sense_slots {
        lappend sense_xs [lindex $xs [expr {$slot + $dummies}]]
    }

    # Run Rref from the right end to the left, so that sr comes out near the ports
    set chain {}
    foreach slot [lreverse $reference_slots] {
        lappend chain [lindex $xs [expr {$slot + $dummies}]]
    }
    for {set position 0} {$position < $count} {incr position} {
        set slot [expr {$position - $dummies}]
        if {$slot < 0 || $slot >= $sense_units + $reference_units} {
            set name D_$position
        } elseif {$slot in $sense_slots} {
            set name Rs_[lsearch $sense_slots $slot]
        } else {
            set name Rr_[lsearch $chain [lindex $xs $position]]
        }
        place_cell drv_resistors_unit $name [lindex $xs $position] $centre
    }
    puts "$cell: Rsense in slots [join $sense_slots {, }] of [expr {$sense_units + $reference_units}]"

    # Chain Rref in metal1, a strap between neighbours and a track over Rsense.
    # Rref enters its first unit at the top, so the links start at the bottom.
    set side bottom
    foreach from [lrange $chain 0 end-1] to [lrange $chain 1 end] {
        lassign [drv_side $centre $side $pad_bottom $pad_top] y1 y2
        set x1 [expr {min($from, $to)}]
        set x2 [expr {max($from, $to)}]
        if {abs($x2 - $x1 - $pitch) < 1e-6} {
            paint_box metal1 [expr {$x1 - $pad_half}] $y1 [expr {$x2 + $pad_half}] $y2
        } else {
            lassign [drv_side $centre $side $pad_middle $track_high] t1 t2
            lassign [drv_side $centre $side $track_low $track_high] u1 u2
            set half [expr {$track / 2.0}]
            foreach x [list $x1 $x2] {
                paint_box metal1 [expr {$x - $half}] $t1 [expr {$x + $half}] $t2
            }
            paint_box metal1 [expr {$x1 - $half}] $u1 [expr {$x2 + $half}] $u2
        }
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }
    set sr_side $side

    # Lift both ends of every Rsense unit to metal2 risers
    set strap_x1 [expr {[lindex $sense_xs 0] - $pad_half}]
    set strap_x2 [expr {[lindex $sense_xs end] + $pad_half}]
    foreach x $sense_xs {
        foreach side {top bottom} {
            lassign [drv_side $centre $side $pad_bottom $pad_top] y1 y2
            drv_via via1 [expr {$x - $pad_half}] $y1 [expr {$x + $pad_half}] $y2 $enclosure
            lassign [drv_side $centre $side $pad_bottom $strap_low] y1 y2
            paint_box metal2 [expr {$x - $pad_half}] $y1 [expr {$x + $pad_half}] $y2
        }
    }

    # Draw the Rsense straps in metal1 and metal2, via1 along their inner halves
    set strap_middle [expr {($strap_low + $strap_high) / 2.0}]
    foreach side {top bottom} {
        lassign [drv_side $centre $side $strap_low $strap_high] y1 y2
        paint_box metal1 $strap_x1 $y1 $strap_x2 $y2
        paint_box metal2 $strap_x1 $y1 $strap_x2 $y2
        lassign [drv_side $centre $side $strap_low [expr {$strap_middle - $via_gap / 2.0}]] v1 v2
        drv_via via1 $strap_x1 $v1 $strap_x2 $v2 $enclosure
    }

    # Stitch the sa strap to metal3 along its outer half and run it to the left edge
    lassign [drv_side $centre bottom [expr {$strap_middle + $via_gap / 2.0}] $strap_high] v1 v2
    drv_via via2 $strap_x1 $v1 $strap_x2 $v2 $enclosure
    set sa_span [drv_side $centre bottom $strap_low $strap_high]
    paint_box metal3 0 [lindex $sa_span 0] $strap_x2 [lindex $sa_span 1]

    # Feed the vdd strap through one via2 at its centre. Rref's own metal3 wire leaves
    # the same tap, and the 2 mA of Rsense never flows in it.
    set vdd_span [drv_side $centre top $strap_low $strap_high]
    set rref_x [lindex $chain 0]
    paint_box metal3 0 [lindex $vdd_span 0] [expr {$rref_x + $pad_half}] [lindex $vdd_span 1]
    set tap_x [on_grid [expr {($strap_x1 + $strap_x2) / 2.0}]]
    lassign [drv_side $centre top [expr {$strap_middle + $via_gap / 2.0}] $strap_high] v1 v2
    drv_via via2 [expr {$tap_x - $pad_half}] $v1 [expr {$tap_x + $pad_half}] $v2 $enclosure
    set rref_top [drv_stack $rref_x $pad_half [expr {$centre + $pad_bottom}] [expr {$centre + $pad_top}] $rules]
    paint_box metal3 [expr {$rref_x - $pad_half}] [lindex $rref_top 0] [expr {$rref_x + $pad_half}] [lindex $vdd_span 0]
    puts "$cell: vdd tap at x [format %.3f $tap_x] um, Rref's first unit at x [format %.3f $rref_x] um"

    # Take sr from the last Rref unit to the left edge
    set x [lindex $chain end]
    if {$sr_side eq "top"} {
        set sr_span [drv_stack $x $pad_half [expr {$centre + $pad_bottom}] [expr {$centre + $pad_top}] $rules]
    } else {
        set sr_span [drv_stack $x $pad_half [expr {$centre - $pad_bottom}] [expr {$centre - $pad_top}] $rules]
    }
    paint_box metal3 0 [lindex $sr_span 0] [expr {$x + $pad_half}] [lindex $sr_span 1]

    # Draw the guard ring and tie both ends of the dummies to it
    paint_ring {psd locali metal1} {psc viali} 0 0 $width $height $ring $ring_contact
    foreach side {top bottom} {
        lassign [drv_side $centre $side $pad_bottom $pad_top] y1 y2
        paint_box metal1 0 $y1 [expr {[lindex $xs [expr {$dummies - 1}]] + $pad_half}] $y2
        paint_box metal1 [expr {[lindex $xs end-[expr {$dummies - 1}]] - $pad_half}] $y1 $width $y2
    }
    set vss_span [drv_ring_stub $centre $rules]

    drv_ports $cell [list vdd $vdd_span sa $sa_span sr $sr_span vss $vss_span] $rules
    drc_report $cell
    save_cell $cell $generator
    return [list $width $height]
}

# Draw the isolation resistor as a folded chain of segments in a guard ring; return the cell size
proc drv_isolation_cell {sizes rules generator} {
    dict with sizes {}
    dict with rules {}
    set cell drv_isolation

    # Measure a probe segment, as the ends of a segment do not depend on its length
    set probe_length 10.0
    fresh_cell drv_isolation_unit
    set probe [resistor_unit_paint sky130_fd_pr__res_xhigh_po_0p35 $isolation_width $probe_length]
    set pad_reach [expr {[dict get $probe pad_top] - $probe_length / 2}]
    set pitch [expr {2 * [dict get $probe half_width] + $spacing}]
    set first_x [expr {$ring + $side_space + [dict get $probe half_width]}]

    # Fold into an odd count of segments, so that a and b leave at opposite ends,
    # and take the count that gives the squarest outline
    set best {}
    for {set segments 1} {1} {incr segments 2} {
        set across [expr {2 * $first_x + ($segments - 1) * $pitch}]
        set tall [expr {2 * ($ring + $ring_space + $landing + $pad_reach) + double($isolation_length) / $segments}]
        set skew [expr {abs($across - $tall)}]
        if {$best ne "" && $skew > [lindex $best 1]} {
            break
        }
        set best [list $segments $skew]
    }
    set segments [lindex $best 0]
    set length [expr {round(double($isolation_length) / $segments * 100) / 100.0}]
    if {abs($segments * $length - $isolation_length) > 0.005 * $isolation_length} {
        error "$cell: $segments segments of $length um miss $isolation_length um"
    }
    set unit [drv_unit_draw drv_isolation_unit sky130_fd_pr__res_xhigh_po_0p35 $isolation_width $length $generator]
    dict with unit {}
    fresh_cell $cell

    # Lay out the chain from the bottom left corner of the ring
    set width [on_grid [expr {2 * $first_x + ($segments - 1) * $pitch}]]
    set centre [on_grid [expr {$ring + $ring_space + $landing + $pad_top}]]
    set height [expr {2 * $centre}]
    puts "$cell: $segments segments of $length um at [format %.3f $pitch] um, [format %.2f [expr {$segments * $length}]] um in all,\
            cell [format {%.3f x %.3f} $width $height] um"

    # Place the segments and link them, alternating ends
    set xs {}
    for {set index 0} {$index < $segments} {incr index} {
        set x [on_grid [expr {$first_x + $index * $pitch}]]
        lappend xs $x
        place_cell drv_isolation_unit R_$index $x $centre
    }
    set side top
    foreach from [lrange $xs 0 end-1] to [lrange $xs 1 end] {
        lassign [drv_side $centre $side $pad_bottom $pad_top] y1 y2
        paint_box metal1 [expr {$from - $pad_half}] $y1 [expr {$to + $pad_half}] $y2
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }

    # Land a below the first segment and b above the last, and take both to the left edge
    set x [lindex $xs 0]
    set a_span [drv_stack $x $landing_half [expr {$centre - $pad_top}] [expr {$centre - $pad_top - $landing}] $rules]
    paint_box metal3 0 [lindex $a_span 0] [expr {$x + $landing_half}] [lindex $a_span 1]
    set x [lindex $xs end]
    set b_span [drv_stack $x $landing_half [expr {$centre + $pad_top}] [expr {$centre + $pad_top + $landing}] $rules]
    paint_box metal3 0 [lindex $b_span 0] [expr {$x + $landing_half}] [lindex $b_span 1]

    # Draw the guard ring
    paint_ring {psd locali metal1} {psc viali} 0 0 $width $height $ring $ring_contact
    set vss_span [drv_ring_stub $centre $rules]

    drv_ports $cell [list a $a_span b $b_span vss $vss_span] $rules
    drc_report $cell
    save_cell $cell $generator
    return [list $width $height]
}

# Draw and save drv_resistors and drv_isolation in the current folder; return their sizes
proc driver_resistors_draw {sizes generator} {
    units internal
    snap internal
    drc off
    set rules [drv_rules]
    set cells [dict create drv_resistors [drv_resistors_cell $sizes $rules $generator]]

    # Draw the isolation resistor only for a driver that has one
    if {[dict exists $sizes isolation_length]} {
        dict set cells drv_isolation [drv_isolation_cell $sizes $rules $generator]
    }
    return $cells
}
