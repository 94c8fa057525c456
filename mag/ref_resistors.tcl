# Draw ref_resistors

source [file join [file dirname [info script]] draw.tcl]

# Sizes, um; row positions count from 1 at the left end
set segment_parameters [dict create \
    w 1.41 \
    l 120]

set array_parameters [dict create \
    r1_positions {13 15} \
    r2_segments 25 \
    dummies 1 \
    spacing 0.48 \
    side_space 0.60 \
    track_space 0.30 \
    track 0.50 \
    ring 0.41 \
    ring_contact 0.17 \
    via 0.60 \
    via_enclosure 0.06 \
    route 0.60 \
    pad 0.40]

# Draw one segment about the origin with the kit's generator, which reads
# the box in internal units
proc ref_segment_draw {parameters} {
    fresh_cell ref_segment

    # Draw the bare resistor, no guard ring of its own, and measure it
    set size [resistor_unit_paint sky130_fd_pr__res_high_po_1p41 [dict get $parameters w] [dict get $parameters l]]
    dict with size {}
    puts "ref_segment: [format {%.3f x %.3f} [expr {2 * $half_width}] [expr {2 * $half_height}]] um,\
            pads [format %.3f $pad_bottom] to [format %.3f $pad_top] um from the centre"

    drc_report ref_segment
    save_cell ref_segment mag/ref_resistors.tcl
    return $size
}

# Give each row position its resistor and its index in the chain
proc row_plan {parameters} {
    dict with parameters {}
    set count [expr {$r2_segments + [llength $r1_positions] + 2 * $dummies}]
    set plan [dict create]
    set r1_index 0
    set r2_index 0
    for {set position 1} {$position <= $count} {incr position} {
        if {$position <= $dummies || $position > $count - $dummies} {
            dict set plan $position [list dummy 0]
        } elseif {$position in $r1_positions} {
            dict set plan $position [list R1 $r1_index]
            incr r1_index
        } else {
            dict set plan $position [list R2 $r2_index]
            incr r2_index
        }
    }
    if {$r2_index != $r2_segments || $r1_index != [llength $r1_positions]} {
        error "ref_resistors: R1 positions $r1_positions do not fit the row"
    }
    return $plan
}

# Place the row, chain R1 and R2, tie the dummies, ring and label it
proc ref_resistors_draw {parameters segment_parameters} {
    set segment [ref_segment_draw $segment_parameters]
    dict with segment {}
    set plan [row_plan $parameters]
    dict with parameters {}
    set count [dict size $plan]
    fresh_cell ref_resistors

    # Lay out the row from the bottom left corner of the ring
    set pitch [expr {2 * $half_width + $spacing}]
    set first_x [expr {$ring + $side_space + $half_width}]
    set width [expr {2 * $first_x + ($count - 1) * $pitch}]
    set track_low [expr {$pad_top + $track_space}]
    set track_high [expr {$track_low + $track}]
    set centre_y [expr {$ring + $track_space + $track_high}]
    set height [expr {2 * $centre_y}]
    puts "ref_resistors: $count segments at [format %.3f $pitch] um, cell [format {%.3f x %.3f} $width $height] um"

    # Place the segments
    for {set position 1} {$position <= $count} {incr position} {
        set x [expr {$first_x + ($position - 1) * $pitch}]
        box values [format %.3fum $x] [format %.3fum $centre_y] [format %.3fum $x] [format %.3fum $centre_y]
        getcell ref_segment child 0 0
        lassign [dict get $plan $position] resistor index
        if {$resistor eq "dummy"} {
            identify D$position
        } else {
            identify ${resistor}_$index
        }
    }

    # Find each chain's positions and the pad centres on both sides
    set chains [dict create R1 {} R2 {}]
    dict for {position entry} $plan {
        lassign $entry resistor index
        if {$resistor ne "dummy"} {
            dict lappend chains $resistor $position
        }
    }
    set pad_y [dict create \
            top [expr {$centre_y + ($pad_bottom + $pad_top) / 2}] \
            bottom [expr {$centre_y - ($pad_bottom + $pad_top) / 2}]]
    set pad_edge [dict create \
            top [list [expr {$centre_y + $pad_bottom}] [expr {$centre_y + $pad_top}]] \
            bottom [list [expr {$centre_y - $pad_top}] [expr {$centre_y - $pad_bottom}]]]
    set track_edge [dict create \
            top [list [expr {$centre_y + $track_low}] [expr {$centre_y + $track_high}]] \
            bottom [list [expr {$centre_y - $track_high}] [expr {$centre_y - $track_low}]]]
    set opposite [dict create top bottom bottom top]
    set via_half [expr {$via / 2}]
    set via_outer [expr {$via_half + $via_enclosure}]
    set route_half [expr {$route / 2}]
    set track_half [expr {$track / 2}]

    # Chain R2 in metal1: a strap between neighbours, a track over R1.
    # Both chains enter their first segment from below, so b and c leave by
    # the bottom edge.
    set side top
    set positions [dict get $chains R2]
    foreach from [lrange $positions 0 end-1] to [lrange $positions 1 end] {
        set x1 [expr {$first_x + ($from - 1) * $pitch}]
        set x2 [expr {$first_x + ($to - 1) * $pitch}]
        lassign [dict get $pad_edge $side] y1 y2
        if {$to == $from + 1} {
            paint_box metal1 [expr {$x1 - $pad_half}] $y1 [expr {$x2 + $pad_half}] $y2
        } else {
            lassign [dict get $track_edge $side] t1 t2
            foreach x [list $x1 $x2] {
                paint_box metal1 [expr {$x - $track_half}] [expr {min($y1, $t1)}] [expr {$x + $track_half}] [expr {max($y2, $t2)}]
            }
            paint_box metal1 [expr {$x1 - $track_half}] $t1 [expr {$x2 + $track_half}] $t2
        }
        set side [dict get $opposite $side]
    }
    set r2_end $side

    # Chain R1 in metal2 over the R2 pads it passes
    set side top
    set positions [dict get $chains R1]
    foreach from [lrange $positions 0 end-1] to [lrange $positions 1 end] {
        if {$side ne "top"} {
            error "ref_resistors: R1 takes at most two segments, as a third link in metal2 would cross b"
        }
        set x1 [expr {$first_x + ($from - 1) * $pitch}]
        set x2 [expr {$first_x + ($to - 1) * $pitch}]
        set y [dict get $pad_y $side]
        foreach x [list $x1 $x2] {
            paint_box via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
            paint_box metal2 [expr {$x - $via_outer}] [expr {$y - $via_outer}] [expr {$x + $via_outer}] [expr {$y + $via_outer}]
        }
        paint_box metal2 $x1 [expr {$y - $route_half}] $x2 [expr {$y + $route_half}]
        set side [dict get $opposite $side]
    }
    set r1_end $side

    # Draw the guard ring
    paint_ring {psd locali metal1} {psc viali} 0 0 $width $height $ring $ring_contact

    # Tie both ends of the dummies to the sides of the ring
    foreach side [expr {$dummies > 0 ? {top bottom} : {}}] {
        lassign [dict get $pad_edge $side] y1 y2
        set inner [expr {$first_x + ($dummies - 1) * $pitch + $pad_half}]
        paint_box metal1 0 $y1 $inner $y2
        set inner [expr {$first_x + ($count - $dummies) * $pitch - $pad_half}]
        paint_box metal1 $inner $y1 $width $y2
    }

    # Tie the last R2 segment to the ring
    set x [expr {$first_x + ([lindex [dict get $chains R2] end] - 1) * $pitch}]
    lassign [dict get $pad_edge $r2_end] y1 y2
    if {$r2_end eq "top"} {
        paint_box metal1 [expr {$x - $track_half}] $y1 [expr {$x + $track_half}] $height
    } else {
        paint_box metal1 [expr {$x - $track_half}] 0 [expr {$x + $track_half}] $y2
    }

    # Bring b, e8 and c out to the edge on metal2
    set ports [list \
            b [lindex [dict get $chains R1] 0] bottom 1 \
            e8 [lindex [dict get $chains R1] end] $r1_end 2 \
            c [lindex [dict get $chains R2] 0] bottom 3]
    set pad_half_label [expr {$pad / 2}]
    foreach {name position side index} $ports {
        set x [expr {$first_x + ($position - 1) * $pitch}]
        set y [dict get $pad_y $side]
        paint_box via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
        paint_box metal2 [expr {$x - $via_outer}] [expr {$y - $via_outer}] [expr {$x + $via_outer}] [expr {$y + $via_outer}]
        if {$side eq "top"} {
            paint_box metal2 [expr {$x - $route_half}] $y [expr {$x + $route_half}] $height
            port_label $name $index metal2 [expr {$x - $pad_half_label}] [expr {$height - $pad}] [expr {$x + $pad_half_label}] $height
        } else {
            paint_box metal2 [expr {$x - $route_half}] 0 [expr {$x + $route_half}] $y
            port_label $name $index metal2 [expr {$x - $pad_half_label}] 0 [expr {$x + $pad_half_label}] $pad
        }
        puts "ref_resistors: port $name on metal2 at x [format %.3f $x] um, $side edge"
    }

    # Label vss on the bottom of the ring below the first dummy
    port_label vss 4 metal1 [expr {$first_x - $pad_half_label}] 0 [expr {$first_x + $pad_half_label}] $ring
    puts "ref_resistors: port vss on metal1 at x [format %.3f $first_x] um, bottom edge"

    drc_report ref_resistors
    save_cell ref_resistors mag/ref_resistors.tcl
}

# Save from inside mag: a cell saved under a path takes the path as its name,
# and getcell would then not find ref_segment.
cd mag
units internal
snap internal
drc off
ref_resistors_draw $array_parameters $segment_parameters
quit -noprompt
