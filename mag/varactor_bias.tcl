# Draw the distributor from its record and assemble varactor_bias

package require json
source [file join [file dirname [info script]] draw.tcl]

# Sizes, um
set mim_parameters [dict create \
    mim_surround 0.20 \
    mim_contact_surround 0.20 \
    mim_island 1.60 \
    mim_tab_gap 3.20 \
    mim_tab 3.80 \
    mim_port 2.20]

set layout_parameters [dict create \
    legs_per_row 3 \
    strip_space 0.48 \
    ring 0.41 \
    ring_contact 0.17 \
    ring_space 0.60 \
    strap_rise 1.00 \
    line 0.32 \
    spine 0.50 \
    spine_pitch 1.00 \
    spine_margin 1.00 \
    channel_gap 1.00 \
    column_gap 2.00 \
    feed_gap 1.20 \
    mim_pitch 27.0 \
    mim_base 8.0 \
    legs_gap 4.0 \
    stub 0.50 \
    port_depth 0.50]

# Nets of the distributor's spines, left to right, before the taps and wells of the record's varactors
set spine_nets {vdd vss gp gc}

# Block assembly, um
set top_parameters [dict create \
    cell_gap 3.0 \
    via1_rise 0.45 \
    via2_rise 1.10 \
    riser 0.34 \
    line 0.50 \
    line_base 2.10 \
    line_pitch 1.00 \
    row_rise 11.0 \
    row_margin 1.0 \
    varactor_gap 1.20 \
    rf_rise 0.90 \
    stack_pitch 1.20]

# The reference's pins that reach the distributor, in the order of their lines, and those tied to vss
set reference_lines {vss gp gc vdd}
set reference_tied {trim0 trim1 trim2}

# Read the distributor record
proc distributor_record {path} {
    if {![file isfile $path]} {
        error "varactor_bias: no record $path, which `make distributor` writes"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set record [json::json2dict $text]
    foreach key {varactors units gp_units gc_units unit_w_um unit_l_um strip_width_um strips_um feed_um bypass_side_um} {
        if {![dict exists $record $key]} {
            error "varactor_bias: the record $path holds no $key"
        }
    }
    return $record
}

# Draw one resistor strip in its own cell, centred on its origin; return its outline and pads
proc strip_cell_draw {cell width length} {
    fresh_cell $cell
    set size [resistor_unit_paint sky130_fd_pr__res_high_po_1p41 $width $length]
    drc_report $cell
    save_cell $cell mag/varactor_bias.tcl
    return $size
}

# Gates of the legs, gp spread evenly among gc
proc leg_gates {gp gc} {
    set total [expr {$gp + $gc}]
    set gates {}
    for {set index 0} {$index < $total} {incr index} {
        if {($index + 1) * $gp / $total > $index * $gp / $total} {
            lappend gates gp
        } else {
            lappend gates gc
        }
    }
    return $gates
}

# Rows of the legs group: strips of sources on vdd and drains on the top tap
proc leg_rows {gates per_row width length top} {
    set rows {}
    for {set first 0} {$first < [llength $gates]} {incr first $per_row} {
        set row_gates [lrange $gates $first [expr {$first + $per_row - 1}]]
        set nodes {vdd}
        set index 0
        foreach gate $row_gates {
            lappend nodes [expr {$index % 2 ? "vdd" : $top}]
            incr index
        }
        lappend rows [list [list $width $length $nodes $row_gates]]
    }
    return $rows
}

# Run a metal2 line from a point to a spine and drop it onto the spine
proc to_spine {net x y} {
    global spine_x spine_ys line_width
    set spine [dict get $spine_x $net]
    wire metal2 $line_width $spine $y $x $y
    via2_at $spine $y
    dict lappend spine_ys $net $y
}

# Contact a metal1 pad of a strip and go up or down on metal1 to a metal2 line
proc pad_riser {x pad_y1 pad_y2 half target} {
    if {$target > $pad_y2} {
        paint_box metal1 [expr {$x - $half}] $pad_y1 [expr {$x + $half}] [expr {$target + 0.16}]
    } else {
        paint_box metal1 [expr {$x - $half}] [expr {$target - 0.16}] [expr {$x + $half}] $pad_y2
    }
    via1_at $x $target
}

proc distributor_draw {record parameters mos band group_ring mim spine_nets port_ys} {
    global spine_x spine_ys line_width
    dict with parameters {}
    set line_width $line
    set count [dict get $record varactors]
    set width [dict get $record strip_width_um]
    set strips [dict get $record strips_um]
    set dummy_length [tcl::mathfunc::max {*}$strips]

    # Leaf cells: the strips, the feed, the bypass and the legs
    set lengths [lsort -unique -real [concat $strips [list $dummy_length]]]
    set strip_cells [dict create]
    set index 0
    foreach length $lengths {
        set cell dist_strip$index
        dict set strip_cells $length [list $cell [strip_cell_draw $cell $width $length]]
        incr index
    }
    set feed [strip_cell_draw dist_feed $width [dict get $record feed_um]]
    set side [dict get $record bypass_side_um]
    lassign [mim_cell_draw dist_cap $side top bottom $mim mag/varactor_bias.tcl] cap_w cap_h
    set cap_ports [label_boxes dist_cap.mag]
    set gates [leg_gates [dict get $record gp_units] [dict get $record gc_units]]
    set top_tap tap[expr {$count - 1}]
    set rows [leg_rows $gates $legs_per_row [dict get $record unit_w_um] [dict get $record unit_l_um] $top_tap]
    # Run an n-tap bar after every second row, so that no p+ diffusion lies far from a tap
    set bars {}
    for {set row 1} {$row < [llength $rows] - 1} {incr row 2} {
        lappend bars $row
    }
    lassign [mos_group_draw dist_legs p $rows vdd 1.0 0 $bars $mos $band $group_ring mag/varactor_bias.tcl] legs_size legs_tracks
    lassign $legs_size legs_w legs_h

    fresh_cell distributor
    set spine_x [dict create]
    set spine_ys [dict create]
    set index 0
    foreach net $spine_nets {
        dict set spine_x $net [expr {$spine_margin + $index * $spine_pitch}]
        incr index
    }
    set channel_right [expr {$spine_margin + ([llength $spine_nets] - 1) * $spine_pitch + $spine / 2 + $channel_gap}]

    # The ladder's row, left to right: a dummy, the strips from vss up, a dummy, tops in line
    set members [list [list dummy $dummy_length]]
    set index 0
    foreach length $strips {
        lappend members [list R$index $length]
        incr index
    }
    lappend members [list dummy $dummy_length]
    set half_widths [lmap member $members {dict get [lindex [dict get $strip_cells [lindex $member 1]] 1] half_width}]
    set strip_half [tcl::mathfunc::max {*}$half_widths]
    set pitch [expr {2 * $strip_half + $strip_space}]
    set tallest [dict get [lindex [dict get $strip_cells $dummy_length] 1] half_height]
    # Columns, left to right: the spines, the feeds and bypasses with the legs above them, the ladder
    set column_x [expr {$channel_right + $column_gap}]
    set feed_half [dict get $feed half_width]
    set feed_x [expr {$column_x + $feed_half}]
    set cap_x [on_grid [expr {$feed_x + $feed_half + $feed_gap}]]
    set column_right [expr {max($cap_x + $cap_w, $column_x + $legs_w)}]
    set ring_x1 [on_grid [expr {$column_right + $column_gap}]]
    set ring_y1 0.0
    set first_x [on_grid [expr {$ring_x1 + $ring + $ring_space + $strip_half}]]
    set low_lines [expr {$ring_y1 + $ring + $ring_space}]
    set bottom_y [expr {$low_lines + 3 * $strap_rise + 0.5}]
    set top_y [on_grid [expr {$bottom_y + 2 * $tallest}]]
    set places {}
    set index 0
    foreach member $members {
        lassign $member name length
        lassign [dict get $strip_cells $length] cell size
        set x [expr {$first_x + $index * $pitch}]
        set y [on_grid [expr {$top_y - [dict get $size half_height]}]]
        place_cell $cell [expr {$name eq "dummy" ? "Dummy$index" : $name}] $x $y
        lappend places [list $name $x $y $size]
        incr index
    }
    set ring_x2 [expr {$first_x + ([llength $members] - 1) * $pitch + $strip_half + $ring_space + $ring}]
    set ring_y2 [expr {$top_y + 3 * $strap_rise + 0.5 + $ring_space + $ring}]
    paint_ring {psd locali} psc $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring $ring_contact

    # Pads of each placed strip: {x top_y1 top_y2 bottom_y1 bottom_y2 half}
    set pads {}
    foreach place $places {
        lassign $place name x y size
        dict with size {}
        lappend pads [list $x [expr {$y + $pad_bottom}] [expr {$y + $pad_top}] [expr {$y - $pad_top}] [expr {$y - $pad_bottom}] $pad_half]
    }

    # Chain the strips: strip k runs from tap k-1 (vss for the first) to tap k, the lower taps on alternate ends
    set high_lines [list [expr {$top_y + $strap_rise}] [expr {$top_y + 2 * $strap_rise}] [expr {$top_y + 3 * $strap_rise}]]
    set low_ys [list [expr {$bottom_y - $strap_rise}] [expr {$bottom_y - 2 * $strap_rise}] [expr {$bottom_y - 3 * $strap_rise}]]
    set vss_high [lindex $high_lines 2]
    set vss_low [lindex $low_ys 2]
    set top_level 0
    set low_level 0
    for {set k 0} {$k < [llength $strips]} {incr k} {
        lassign [lindex $pads [expr {$k + 1}]] x t1 t2 b1 b2 half
        set end [expr {$k % 2 == 0 ? "top" : "bottom"}]
        if {$k + 1 < [llength $strips]} {
            # strap tap k between the same ends of strips k and k+1, and take it up or down at the middle
            lassign [lindex $pads [expr {$k + 2}]] nx nt1 nt2 nb1 nb2 nhalf
            set riser_x [on_grid [expr {($x + $nx) / 2}]]
            if {$end eq "top"} {
                paint_box metal1 [expr {$x - $half}] $t1 [expr {$nx + $nhalf}] $t2
                set target [lindex $high_lines [expr {$top_level % 2}]]
                incr top_level
                pad_riser $riser_x $t1 $t2 0.2 $target
            } else {
                paint_box metal1 [expr {$x - $half}] $nb1 [expr {$nx + $nhalf}] $nb2
                set target [lindex $low_ys [expr {$low_level % 2}]]
                incr low_level
                pad_riser $riser_x $nb1 $nb2 0.2 $target
            }
        } else {
            # the top tap, at its strip's own end
            set riser_x $x
            if {$end eq "top"} {
                set target [lindex $high_lines [expr {$top_level % 2}]]
                pad_riser $x $t1 $t2 0.2 $target
            } else {
                set target [lindex $low_ys [expr {$low_level % 2}]]
                pad_riser $x $b1 $b2 0.2 $target
            }
        }
        to_spine tap$k $riser_x $target
    }

    # The first strip's lower end and both ends of the dummies go to vss
    lassign [lindex $pads 1] x t1 t2 b1 b2 half
    pad_riser $x $b1 $b2 0.2 $vss_low
    foreach index [list 0 [expr {[llength $pads] - 1}]] {
        lassign [lindex $pads $index] x t1 t2 b1 b2 half
        pad_riser $x $t1 $t2 0.2 $vss_high
        pad_riser $x $b1 $b2 0.2 $vss_low
    }
    set last_x [lindex [lindex $pads end] 0]
    foreach y [list $vss_high $vss_low] {
        wire metal2 $line [dict get $spine_x vss] $y $last_x $y
        via2_at [dict get $spine_x vss] $y
        dict lappend spine_ys vss $y
    }

    # Tie the ring to vss on its left side, under the lower vss line
    set ring_mid [expr {$ring_x1 + $ring / 2}]
    paint_pad viali $ring_mid $vss_low 0.17
    paint_pad metal1 $ring_mid $vss_low 0.32
    via1_at $ring_mid $vss_low

    # The bypasses in the column left of the ladder, each feed beside its bypass
    lassign [dict get $cap_ports top] - tx1 ty1 tx2 ty2
    lassign [dict get $cap_ports bottom] - bx1 by1 bx2 by2
    for {set index 0} {$index < $count} {incr index} {
        set cap_y [expr {$mim_base + $index * $mim_pitch}]
        place_cell dist_cap Xcap$index $cap_x $cap_y

        # the feed's upper pad sits level with the bypass's top plate, and its lower pad below it
        set well_y [on_grid [expr {$cap_y + ($ty1 + $ty2) / 2}]]
        dict with feed {}
        set centre [on_grid [expr {$well_y - ($pad_bottom + $pad_top) / 2}]]
        place_cell dist_feed Xfeed$index $feed_x $centre
        set up_y1 [expr {$centre + $pad_bottom}]
        set up_y2 [expr {$centre + $pad_top}]
        set down_y [expr {$centre - ($pad_bottom + $pad_top) / 2}]
        via1_at $feed_x $well_y
        via1_at $feed_x $down_y

        # the well: to its spine and on to the bypass's top plate
        set plate_x [expr {$cap_x + ($tx1 + $tx2) / 2}]
        to_spine well$index $feed_x $well_y
        wire metal2 $line $feed_x $well_y $plate_x $well_y
        via2_at $plate_x $well_y

        # the tap, to its spine
        to_spine tap$index $feed_x $down_y

        # the bypass's lower plate, to vss
        set plate_y [on_grid [expr {$cap_y + ($by1 + $by2) / 2}]]
        set plate_x [expr {$cap_x + ($bx1 + $bx2) / 2}]
        via2_at $plate_x $plate_y
        to_spine vss $plate_x $plate_y
    }

    # The legs above the bypasses, their tracks run left to the spines beside them
    set legs_x $column_x
    set legs_y [expr {$mim_base + $count * $mim_pitch + $legs_gap}]
    place_cell dist_legs Xlegs $legs_x $legs_y
    foreach track $legs_tracks {
        lassign $track net y left
        set y [expr {$legs_y + $y}]
        to_spine $net [expr {$legs_x + $left + 0.3}] $y
    }
    if {$legs_y + $legs_h > $top_y - 1.0} {
        error "varactor_bias: the legs reach [format %.2f [expr {$legs_y + $legs_h}]] um, above the ladder's top of $top_y um"
    }

    # Ports: the block's pins at the top edge on metal3, the links to the block on metal4 at the left edge
    set cell_top [expr {$ring_y2 + 2.0}]
    set right $ring_x2
    set index 1
    foreach net $spine_nets {
        set x [dict get $spine_x $net]
        set ys [expr {[dict exists $spine_ys $net] ? [dict get $spine_ys $net] : {}}]
        if {[dict exists $port_ys $net]} {
            lappend ys [dict get $port_ys $net]
        }
        if {[llength $ys] == 0} {
            error "varactor_bias: the distributor's net $net reaches neither a device nor a port"
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {[dict exists $port_ys $net]} {
            set y [dict get $port_ys $net]
            wire metal4 $line 0 $y $x $y
            via3_at $x $y
        }
        if {[string match tap* $net] || $net in {vdd vss}} {
            set high $cell_top
        }
        paint_box metal3 [expr {$x - $spine / 2}] [expr {$low - $spine / 2}] [expr {$x + $spine / 2}] $high
        if {[dict exists $port_ys $net]} {
            set y [dict get $port_ys $net]
            port_label $net $index metal4 0 [expr {$y - $line / 2}] $port_depth [expr {$y + $line / 2}]
        } else {
            port_label $net $index metal3 [expr {$x - $spine / 2}] [expr {$cell_top - $port_depth}] [expr {$x + $spine / 2}] $cell_top
        }
        incr index
    }
    puts "distributor: ladder of [llength $strips] strips and two dummies, [llength $gates] legs in [llength $rows] rows, [format {%.3f x %.3f} $right $cell_top] um"
    drc_report distributor
    save_cell distributor mag/varactor_bias.tcl
    return [list $right $cell_top]
}

# Assemble the block: the reference, the distributor to its right, the varactors in a row above the reference
proc varactor_bias_draw {record top_parameters distributor_args reference_lines reference_tied spine_nets} {
    dict with top_parameters {}
    set count [dict get $record varactors]
    set units [dict get $record units]
    for {set index 0} {$index < $count} {incr index} {
        lappend spine_nets tap$index
    }
    for {set index 0} {$index < $count} {incr index} {
        lappend spine_nets well$index
    }

    # Lines between the cells, one height a net: the reference's nets, lowest on the right, then the wells
    set reference_ports [label_boxes reference.mag]
    lassign [dict get $reference_ports vdd] - - - - reference_top
    set port_ys [dict create]
    set index 0
    foreach net [lreverse $reference_lines] {
        dict set port_ys $net [on_grid [expr {$reference_top + $line_base + $index * $line_pitch}]]
        incr index
    }
    for {set well 0} {$well < $count} {incr well} {
        dict set port_ys well$well [on_grid [expr {$reference_top + $line_base + $index * $line_pitch}]]
        incr index
    }
    set highest [expr {$reference_top + $line_base + ($index - 1) * $line_pitch}]

    # Draw the distributor with its ports at those heights
    lassign [distributor_draw $record {*}$distributor_args $spine_nets $port_ys] dist_w dist_h

    fresh_cell varactor_bias
    lassign [place_cell reference Xref 0 0] - - ref_x2 ref_y2
    set dist_x [on_grid [expr {$ref_x2 + $cell_gap}]]
    place_cell distributor Xdist $dist_x 0

    # Tie the trim pins to vss in metal1 just above the reference's top edge
    set via1_y [expr {$reference_top + $via1_rise}]
    set via2_y [expr {$reference_top + $via2_rise}]
    set tie_x1 1e9
    set tie_x2 -1e9
    foreach net [concat $reference_tied vss] {
        lassign [dict get $reference_ports $net] - x1 y1 x2 y2
        paint_box metal1 $x1 $y1 $x2 [expr {$via1_y + 0.16}]
        set tie_x1 [expr {min($tie_x1, $x1)}]
        set tie_x2 [expr {max($tie_x2, $x2)}]
    }
    paint_box metal1 $tie_x1 [expr {$via1_y - 0.16}] $tie_x2 [expr {$via1_y + 0.16}]

    # Take the reference's nets up on metal2 and right to a stack onto metal4, then on to the distributor
    set stack_x [on_grid [expr {$tie_x2 + 12.0}]]
    foreach net $reference_lines {
        lassign [dict get $reference_ports $net] - x1 y1 x2 y2
        set x [on_grid [expr {($x1 + $x2) / 2}]]
        set y [dict get $port_ys $net]
        paint_box metal1 $x1 $y1 $x2 [expr {$via1_y + 0.16}]
        via1_at $x $via1_y
        wire metal2 0.32 $x $via1_y $x $y
        wire metal2 $line $x $y $stack_x $y
        via2_at $stack_x $y
        via3_at $stack_x $y
        wire metal4 $line $stack_x $y $dist_x $y
    }

    # The varactors: a row of the row's units above the lines, each varactor of its units side by side. A unit is
    # one device with its piece of the rf trunk, as wide as the row's pitch, and its well on a metal2 pad.
    set cell_ports [label_boxes varactor_hvt.mag]
    set unit_ports [label_boxes varactor_unit.mag]
    lassign [dict get $unit_ports rf] - ux1 uy1 ux2 uy2
    set pitch [expr {$ux2 - $ux1}]
    set rf_trunk [expr {$uy2 - $uy1}]
    set row_y [on_grid [expr {$highest + $row_rise}]]
    set first_x [on_grid [expr {$stack_x + $row_margin + 4.0}]]
    set gate_y [expr {$row_y + ($uy1 + $uy2) / 2}]
    set cells 0
    set row_right 0
    for {set well 0} {$well < $count} {incr well} {
        set y [dict get $port_ys well$well]
        set left 1e9
        for {set unit 0} {$unit < $units} {incr unit} {
            set x [on_grid [expr {$first_x + $cells * $pitch + $well * $varactor_gap}]]
            place_cell varactor_unit XV$well[format %c [expr {97 + $unit}]] $x $row_y
            wire metal2 0.32 $x $row_y $x $y
            set left [expr {min($left, $x)}]
            set row_right [expr {max($row_right, $x)}]
            incr cells
        }
        set stack [on_grid [expr {$row_right + 3.0 + $well * $stack_pitch}]]
        set well_stacks($well) [list $left $stack $y]
    }
    for {set well 0} {$well < $count} {incr well} {
        lassign $well_stacks($well) left stack y
        wire metal2 $line $left $y $stack $y
        via2_at $stack $y
        via3_at $stack $y
        wire metal4 $line $stack $y $dist_x $y
        box values [format %.3fum [expr {$stack - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$stack + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
        label well$well FreeSans 0.1um 0 0 0 c metal4
    }

    # rf: the units' trunk joined across the gaps between varactors and out to a pin just left of the row
    set rf_x1 [on_grid [expr {$first_x - $pitch / 2 - 1.0}]]
    wire metal2 $rf_trunk $rf_x1 $gate_y [expr {$row_right + $pitch / 2}] $gate_y

    # Tie the varactors' substrate rings to vss, from the first cell's ring down to the vss line
    lassign [dict get $cell_ports vss] - rx1 ry1 rx2 ry2
    set ring_x [expr {$first_x + ($rx1 + $rx2) / 2}]
    paint_pad viali $ring_x $row_y 0.17
    paint_pad metal1 $ring_x $row_y 0.32
    via1_at $ring_x $row_y
    set drop_x [on_grid [expr {$stack_x - 2.0}]]
    set vss_y [dict get $port_ys vss]
    wire metal2 0.32 $drop_x $row_y $ring_x $row_y
    wire metal2 0.32 $drop_x $row_y $drop_x $vss_y

    # Pins: rf at the left end of its trunk, vdd, vss and the taps on the distributor's spines at the top edge
    set index 1
    foreach net {vdd vss rf} {
        if {$net eq "rf"} {
            set half [expr {$rf_trunk / 2}]
            port_label rf $index metal2 [expr {$rf_x1 - $half}] [expr {$gate_y - $half}] [expr {$rf_x1 + $half}] [expr {$gate_y + $half}]
        } else {
            set x [expr {$dist_x + [dict get $::spine_x $net]}]
            paint_box metal3 [expr {$x - 0.25}] [expr {$dist_h - 0.5}] [expr {$x + 0.25}] $dist_h
            port_label $net $index metal3 [expr {$x - 0.25}] [expr {$dist_h - 0.5}] [expr {$x + 0.25}] $dist_h
        }
        incr index
    }
    for {set tap 0} {$tap < $count} {incr tap} {
        set x [expr {$dist_x + [dict get $::spine_x tap$tap]}]
        paint_box metal3 [expr {$x - 0.25}] [expr {$dist_h - 0.5}] [expr {$x + 0.25}] $dist_h
        port_label tap$tap $index metal3 [expr {$x - 0.25}] [expr {$dist_h - 0.5}] [expr {$x + 0.25}] $dist_h
        incr index
    }

    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "varactor_bias: cell [format {%.3f x %.3f} [expr {$x2 - $x1}] [expr {$y2 - $y1}]] um"
    units internal
    drc_report varactor_bias
    save_cell varactor_bias mag/varactor_bias.tcl
}

# Save from inside the output folder, build/mag unless MAG_OUT names another, so that the cells keep their names
set source [file normalize [file dirname [info script]]]
set root [file dirname $source]
set output [file join $root build mag]
if {[info exists env(MAG_OUT)]} {
    set output [file normalize $env(MAG_OUT)]
}
set record_path [file join $root build records distributor.json]
if {[info exists env(DISTRIBUTOR_RECORD)]} {
    set record_path [file normalize $env(DISTRIBUTOR_RECORD)]
}
set record [distributor_record $record_path]
file mkdir $output
cd $output
addpath $source
units internal
snap internal
drc off
if {[catch {varactor_bias_draw $record $top_parameters [list $layout_parameters $mos_parameters $band_parameters $ring_parameters $mim_parameters] \
        $reference_lines $reference_tied $spine_nets} message]} {
    puts "Error: varactor_bias: $::errorInfo"
}
quit -noprompt
