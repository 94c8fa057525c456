# Draw reference

source [file join [file dirname [info script]] draw.tcl]

# Sizes, um
set mos_parameters [dict create \
    contact 0.17 \
    contact_gate 0.055 \
    diff_enclosure 0.04 \
    diff_end 0.06 \
    poly_end 0.13 \
    poly_gap 0.30 \
    gate_contact_space 0.25 \
    poly_enclosure 0.08 \
    li_end 0.08 \
    m1_enclosure 0.03 \
    m1_end 0.06]

set band_parameters [dict create \
    pitch 0.62 \
    stub 0.23 \
    track 0.32 \
    node_reach 0.50 \
    gate_reach 0.35 \
    row_gap 0.30]

set ring_parameters [dict create \
    ring 0.41 \
    ring_contact 0.12 \
    inner_space 0.60 \
    well_enclosure 0.40]

set top_parameters [dict create \
    pmos_gap 0.80 \
    nmos_gap 1.40 \
    spine_pitch 0.80 \
    spine 0.32 \
    channel_margin 0.80 \
    line 0.50 \
    line_space 1.00 \
    block_gap 3.00 \
    mirror_gap 1.00 \
    column_gap 3.00 \
    band_pitch 1.00 \
    band_margin 1.50 \
    mim 16.0 \
    mim_surround 0.20 \
    mim_contact_surround 0.20 \
    mim_tab 3.00]

# PMOS rows: pairs share a drain, quads are the series trim stacks
set pmos_rows {
    {{gp nbias gc} {gc t1 gp}}
    {{gp nbias gc} {gc t2 gp}}
    {{gp nbias gc} {gc gc gc}}
    {{gp gn gp} {gp gp gp}}
    {{quad}}
    {{gp nbias gc} {gc nbias gp}}
    {{gp nbias gc} {gc t2 gp}}
    {{gp nbias gc} {gc nbias gp}}
}

# NMOS rows: strips of {width length nodes gates}
set nmos_rows {
    {{5 10 {a gn a} {gn gn}} {5 10 {b gp b} {gn gn}}}
    {{5 10 {b gp b} {gn gn}} {5 10 {a gn a} {gn gn}}}
    {{4 2 {c gc c} {gn gn}} {1 1 {vss gp} {k}} {0.42 8 {vss k} {nbias}}
        {1 0.5 {t0 nbias t1} {trim0 trim1}} {1 0.5 {nbias t2} {trim2}}}
}

# Spines in the channel, left to right
set spine_nets {vdd vss nbias a k b c gn gp gc t0 t1 t2 trim0 trim1 trim2}
set port_nets {vdd vss nbias trim0 trim1 trim2}

# Paint a square pad about a point
proc paint_pad {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Drop from metal1 to metal2 at a point
proc via1_at {x y} {
    paint_pad metal1 $x $y 0.32
    paint_pad metal2 $x $y 0.32
    paint_pad via1 $x $y 0.26
}

# Drop from metal2 to metal3 at a point
proc via2_at {x y} {
    paint_pad metal2 $x $y 0.38
    paint_pad metal3 $x $y 0.50
    paint_pad via2 $x $y 0.28
}

# Paint a wire between two points along one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Read the port labels of a saved cell, centres in um
proc cell_ports {cell} {
    global source
    set path $cell.mag
    if {![file exists $path]} {
        set path [file join $source $cell.mag]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set ports [dict create]
    foreach {-> layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $text] {
        dict set ports $name [list $layer [expr {($x1 + $x2) * $scale / 2}] [expr {($y1 + $y2) * $scale / 2}]]
    }
    return $ports
}

# Place a cell with its lower left corner at a point; return its box in um
proc place_cell {cell name x y {flip 0}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    identify $name
    if {$flip} {
        upsidedown
    }
    units microns
    set bounds [box values]
    units internal
    select clear
    return $bounds
}

# Draw one strip of gates on a shared diffusion; return its pins and right edge
proc mos_strip {parameters type x0 y0 width length nodes gates} {
    dict with parameters {}
    if {$type eq "p"} {
        set diffusion mvpdiff
        set diff_contact mvpdc
    } else {
        set diffusion mvndiff
        set diff_contact mvndc
    }
    set y1 $y0
    set y2 [expr {$y0 + $width}]
    set contact_y1 [expr {$y1 + $diff_end}]
    set contact_y2 [expr {$y2 - $diff_end}]
    set gate_y1 [expr {$y2 + $gate_contact_space}]
    set gate_y2 [expr {$gate_y1 + $contact}]
    set pins {}

    # Walk along the strip, one node then one gate
    set x [expr {$x0 + $diff_enclosure}]
    foreach node $nodes gate [concat $gates {{}}] {
        if {$node ne ""} {
            set cx1 $x
            set cx2 [expr {$x + $contact}]
            paint_box $diff_contact $cx1 $contact_y1 $cx2 $contact_y2
            paint_box locali $cx1 [expr {$contact_y1 - $li_end}] $cx2 [expr {$contact_y2 + $li_end}]
            paint_box viali $cx1 $contact_y1 $cx2 $contact_y2
            paint_box metal1 [expr {$cx1 - $m1_enclosure}] [expr {$contact_y1 - $m1_end}] \
                [expr {$cx2 + $m1_enclosure}] [expr {$contact_y2 + $m1_end}]
            lappend pins [list $node [expr {($cx1 + $cx2) / 2}] [expr {$contact_y1 - $m1_end}] down]
            set x [expr {$cx2 + $contact_gate}]
        } else {
            set x [expr {$x - $contact_gate + $poly_gap}]
        }
        if {$gate eq ""} {
            break
        }

        # Draw the gate and contact it above the diffusion
        set gx1 $x
        set gx2 [expr {$x + $length}]
        set centre [expr {($gx1 + $gx2) / 2}]
        set half [expr {min($length / 2.0 - $poly_enclosure, 0.5)}]
        paint_box poly $gx1 [expr {$y1 - $poly_end}] $gx2 [expr {$gate_y2 + $poly_enclosure}]
        paint_box polycont [expr {$centre - $half}] $gate_y1 [expr {$centre + $half}] $gate_y2
        paint_box locali [expr {$centre - $half - $li_end}] $gate_y1 [expr {$centre + $half + $li_end}] $gate_y2
        paint_box viali [expr {$centre - $half}] $gate_y1 [expr {$centre + $half}] $gate_y2
        paint_box metal1 [expr {$centre - $half - $m1_enclosure}] [expr {$gate_y1 - $m1_end}] \
            [expr {$centre + $half + $m1_enclosure}] [expr {$gate_y2 + $m1_end}]
        lappend pins [list $gate $centre [expr {$gate_y2 + $m1_end}] up]
        set x [expr {$gx2 + $contact_gate}]
    }
    set x2 [expr {$x - $contact_gate + $contact + $diff_enclosure}]
    paint_box $diffusion $x0 $y1 $x2 $y2
    return [list $pins $x2]
}

# Nets of one kind of pin in a row, in order of first use
proc row_nets {strips direction} {
    set nets {}
    foreach strip $strips {
        lassign $strip width length nodes gates
        set list [expr {$direction eq "down" ? $nodes : $gates}]
        foreach net $list {
            if {$net ne "" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Bring a row's pins to metal2 tracks above or below it; return the tracks
proc route_band {parameters pins direction edge nets} {
    dict with parameters {}
    set tracks {}
    set reach [expr {$direction eq "down" ? -$node_reach : $gate_reach}]
    set step [expr {$direction eq "down" ? -$pitch : $pitch}]
    set index 0
    foreach net $nets {
        set y [expr {$edge + $reach + $index * $step}]
        set right 0
        foreach pin $pins {
            lassign $pin name x pin_y side
            if {$name ne $net || $side ne $direction} {
                continue
            }
            wire metal1 $stub $x $pin_y $x $y
            via1_at $x $y
            set right [expr {max($right, $x)}]
        }
        wire metal2 $track 0 $y $right $y
        lappend tracks [list $net $y]
        incr index
    }
    return $tracks
}

# Height a band takes beyond its first track
proc band_depth {parameters count} {
    dict with parameters {}
    return [expr {($count - 1) * $pitch + $track / 2}]
}

# Paint a tap ring with its contacts and metal1 cover
proc tap_ring {parameters tap tap_contact x1 y1 x2 y2} {
    dict with parameters {}
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + $ring}] \
            $x1 [expr {$y2 - $ring}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $ring}] $y2 \
            [expr {$x2 - $ring}] $y1 $x2 $y2] {
        paint_box $tap $a1 $b1 $a2 $b2
        paint_box locali $a1 $b1 $a2 $b2
        paint_box metal1 $a1 $b1 $a2 $b2
    }
    set inner [expr {$ring - $ring_contact}]
    foreach {a1 b1 a2 b2} [list [expr {$x1 + $ring_contact}] [expr {$y1 + $ring_contact}] [expr {$x2 - $ring_contact}] [expr {$y1 + $inner}] \
            [expr {$x1 + $ring_contact}] [expr {$y2 - $inner}] [expr {$x2 - $ring_contact}] [expr {$y2 - $ring_contact}] \
            [expr {$x1 + $ring_contact}] [expr {$y1 + $ring_contact}] [expr {$x1 + $inner}] [expr {$y2 - $ring_contact}] \
            [expr {$x2 - $inner}] [expr {$y1 + $ring_contact}] [expr {$x2 - $ring_contact}] [expr {$y2 - $ring_contact}]] {
        paint_box $tap_contact $a1 $b1 $a2 $b2
        paint_box viali $a1 $b1 $a2 $b2
    }
}

# Draw a group of MOS rows in its own cell inside a tap ring; return size and tracks
proc mos_group_draw {cell type rows ring_net gap tap_rows bars mos band ring_parameters} {
    fresh_cell $cell
    dict with ring_parameters {}
    set well [expr {$type eq "p" ? $well_enclosure : 0}]
    set ring_x [expr {$well + $ring / 2}]
    set x_start [expr {$well + $ring + $inner_space}]
    set y [expr {$well + $ring + $inner_space}]
    set tracks {}
    set right 0
    set gaps {}
    set tap_top 0
    set row_tops {}
    set row_bases {}

    # Stack the rows, each between its node and gate bands
    foreach strips $rows {
        set node_nets [row_nets $strips down]
        set gate_nets [row_nets $strips up]
        set y0 [expr {$y + [band_depth $band [llength $node_nets]] + [dict get $band node_reach]}]
        set x $x_start
        set pins {}
        set top $y0
        foreach strip $strips {
            lassign $strip width length nodes gates
            lassign [mos_strip $mos $type $x $y0 $width $length $nodes $gates] strip_pins x
            set pins [concat $pins $strip_pins]
            set top [expr {max($top, $y0 + $width + [dict get $mos gate_contact_space] + [dict get $mos contact] + [dict get $mos m1_end])}]
            if {$tap_rows > 0 && [llength $gaps] < [llength $strips] - 1} {
                lappend gaps [expr {$x + $gap / 2}]
                set tap_top [expr {$y0 + $width}]
            }
            set x [expr {$x + $gap}]
        }
        incr tap_rows -1
        set right [expr {max($right, $x - $gap)}]
        lappend row_bases $y0
        lappend row_tops $top
        set tracks [concat $tracks [route_band $band $pins down $y0 $node_nets]]
        set tracks [concat $tracks [route_band $band $pins up $top $gate_nets]]
        set y [expr {$top + [dict get $band gate_reach] + [band_depth $band [llength $gate_nets]] + [dict get $band row_gap]}]
    }

    # Ring the group and tie the ring net's tracks to it
    set x2 [expr {$right + $inner_space + $ring}]
    set y2 [expr {$y - [dict get $band row_gap] + $inner_space + $ring}]
    if {$type eq "p"} {
        tap_ring $ring_parameters mvnsubdiff mvnsc $well $well $x2 $y2
        paint_box nwell 0 0 [expr {$x2 + $well}] [expr {$y2 + $well}]
    } else {
        tap_ring $ring_parameters mvpsubdiff mvpsc $well $well $x2 $y2
    }

    # Tap the substrate between the strips of the lower rows
    foreach centre $gaps {
        set half [expr {$ring / 2}]
        set contact_half [expr {$half - $ring_contact}]
        paint_box mvpsubdiff [expr {$centre - $half}] $well [expr {$centre + $half}] $tap_top
        paint_box locali [expr {$centre - $half}] $well [expr {$centre + $half}] $tap_top
        paint_box mvpsc [expr {$centre - $contact_half}] [expr {$well + $ring_contact}] [expr {$centre + $contact_half}] [expr {$tap_top - $ring_contact}]
    }
    # Run a tap bar across the ring between the rows named in bars
    set tap [expr {$type eq "p" ? "mvnsubdiff" : "mvpsubdiff"}]
    set tap_contact [expr {$type eq "p" ? "mvnsc" : "mvpsc"}]
    foreach row $bars {
        set middle [expr {([lindex $row_tops $row] + [lindex $row_bases [expr {$row + 1}]]) / 2}]
        set half [expr {$ring / 2}]
        set contact_half [expr {$half - $ring_contact}]
        paint_box $tap $well [expr {$middle - $half}] $x2 [expr {$middle + $half}]
        paint_box locali $well [expr {$middle - $half}] $x2 [expr {$middle + $half}]
        paint_box $tap_contact [expr {$well + $ring_contact}] [expr {$middle - $contact_half}] \
            [expr {$x2 - $ring_contact}] [expr {$middle + $contact_half}]
    }

    foreach track $tracks {
        lassign $track net track_y
        if {$net eq $ring_net} {
            via1_at $ring_x $track_y
        }
    }
    set size [list [expr {$x2 + $well}] [expr {$y2 + $well}]]
    puts "$cell: [llength $rows] rows, [llength $tracks] tracks, cell [format {%.3f x %.3f} {*}$size] um"
    drc_report $cell
    save_cell $cell mag/reference.tcl
    return [list $size $tracks]
}

# Expand the PMOS pair list of a row into one strip with a dummy at each end
proc pmos_strip_of {row} {
    set nodes {vdd vdd}
    set gates {vdd}
    foreach pair $row {
        if {$pair eq "quad"} {
            lappend gates gp gp gc gc
            lappend nodes "" t0 "" vdd
        } else {
            lassign $pair first drain second
            lappend gates $first $second
            lappend nodes $drain vdd
        }
    }
    lappend gates vdd
    lappend nodes vdd
    return [list 1 10 $nodes $gates]
}

# Draw the MIM with its top plate on metal4 and its bottom plate on metal3; return the net points
proc mim_draw {parameters x y} {
    dict with parameters {}
    set x2 [expr {$x + $mim}]
    set y2 [expr {$y + $mim}]
    paint_box mimcap $x $y $x2 $y2
    paint_box metal3 [expr {$x - $mim_surround}] [expr {$y - $mim_surround}] [expr {$x2 + $mim_surround}] [expr {$y2 + $mim_surround}]
    paint_box mimcc [expr {$x + $mim_contact_surround}] [expr {$y + $mim_contact_surround}] \
        [expr {$x2 - $mim_contact_surround}] [expr {$y2 - $mim_contact_surround}]
    set cover [expr {$mim_contact_surround - 0.01}]
    paint_box metal4 [expr {$x + $cover}] [expr {$y + $cover}] [expr {$x2 - $cover}] [expr {$y2 - $cover}]

    # Take the top plate off the cap on metal4 to a metal3 island
    set tab_y1 [expr {$y2 - 4.0}]
    set tab_y2 [expr {$y2 - $mim_contact_surround}]
    set tab_x [expr {$x2 + $mim_surround + $mim_tab}]
    paint_box metal4 [expr {$x2 - 1.0}] $tab_y1 [expr {$tab_x + 1.0}] $tab_y2
    paint_box metal3 [expr {$tab_x - 0.6}] $tab_y1 [expr {$tab_x + 1.0}] $tab_y2
    paint_box via3 [expr {$tab_x - 0.3}] [expr {$tab_y1 + 0.3}] [expr {$tab_x + 0.7}] [expr {$tab_y2 - 0.3}]
    return [list [expr {$tab_x + 1.0}] $tab_y1 $tab_y2 [expr {$x2 + $mim_surround}] [expr {$y - $mim_surround}] [expr {$tab_y1 - 0.8}]]
}

# Pick a free height for a metal3 line that lands on a spine
proc free_y {net target low high spacing} {
    global spine_x leaf_tracks line_ys
    for {set step 0} {$step < 400} {incr step} {
        set y [expr {$target + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * 0.05}]
        if {$y < $low || $y > $high} {
            continue
        }
        set clear 1
        foreach track $leaf_tracks {
            lassign $track name track_y
            if {$name ne $net && [dict get $spine_x $name] < [dict get $spine_x $net] && abs($y - $track_y) < 0.65} {
                set clear 0
                break
            }
        }
        foreach used $line_ys {
            if {abs($y - $used) < $spacing} {
                set clear 0
                break
            }
        }
        if {$clear} {
            lappend line_ys $y
            return $y
        }
    }
    error "no free height for $net between $low and $high"
}

# Run a metal3 line from a block to its spine, with a jog to a free height
proc column_line {parameters net x y low high jog_x} {
    global spine_x spine_ys
    set line [dict get $parameters line]
    set free [free_y $net $y $low $high [dict get $parameters line_space]]
    set spine [dict get $spine_x $net]
    if {abs($free - $y) > 0.001} {
        wire metal3 $line $x $y $jog_x $y
        wire metal3 $line $jog_x $y $jog_x $free
        set x $jog_x
    }
    wire metal3 $line $x $free $spine $free
    via1_at $spine $free
    via2_at $spine $free
    dict lappend spine_ys $net $free
}

# Assemble the reference cell
proc reference_draw {parameters mos band ring pmos_rows nmos_rows spine_nets port_nets} {
    global spine_x spine_ys leaf_tracks line_ys
    dict with parameters {}

    # Draw the MOS groups
    set pmos_strips {}
    foreach row $pmos_rows {
        lappend pmos_strips [list [pmos_strip_of $row]]
    }
    lappend pmos_strips {{0.42 8 {gp vss} {gn}}}
    lassign [mos_group_draw ref_pmos p $pmos_strips vdd $pmos_gap 0 {4} $mos $band $ring] pmos_size pmos_tracks
    lassign [mos_group_draw ref_nmos n $nmos_rows vss $nmos_gap 2 {} $mos $band $ring] nmos_size nmos_tracks
    fresh_cell reference

    # Size the blocks
    set resistor_ports [cell_ports ref_resistors]
    set pnp_ports [cell_ports pnp_pair]
    set mirror_ports [cell_ports mirror_unit]
    set resistors [place_cell ref_resistors XR 0 0]
    set resistor_top [lindex $resistors 3]

    # Turn the resistor array so that its ports face the blocks above
    set low 0
    dict for {net port} $resistor_ports {
        if {[lindex $port 2] < $resistor_top / 2} {
            incr low
        }
    }
    if {$low > [dict size $resistor_ports] / 2} {
        fresh_cell reference
        set resistors [place_cell ref_resistors XR 0 0 1]
        dict for {net port} $resistor_ports {
            lassign $port layer x y
            dict set resistor_ports $net [list $layer $x [expr {[lindex $resistors 1] + [lindex $resistors 3] - $y}]]
        }
        puts "reference: resistor array turned upside down"
    }
    set band_nets {e8 b c vss}
    set band_y [expr {$resistor_top + $band_margin}]
    set base [expr {$band_y + ([llength $band_nets] - 1) * $band_pitch + $band_margin}]
    set column_width [expr {$mim + 2 * $mim_surround + $mim_tab + 1.0}]
    set channel [expr {$column_width + $column_gap}]
    set spine_x [dict create]
    set spine_ys [dict create]
    set index 0
    foreach net $spine_nets {
        dict set spine_x $net [expr {$channel + $channel_margin + $index * $spine_pitch}]
        incr index
    }
    set leaf_x [expr {$channel + 2 * $channel_margin + ($index - 1) * $spine_pitch}]
    puts "reference: channel of [llength $spine_nets] spines at x [format %.3f $channel], groups at x [format %.3f $leaf_x]"

    # Place the MOS groups to the right of the channel
    place_cell ref_nmos XN $leaf_x $base
    set pmos_y [expr {$base + [lindex $nmos_size 1] + $block_gap}]
    place_cell ref_pmos XP $leaf_x $pmos_y
    set leaf_tracks {}
    set line_ys {}
    foreach {tracks y0} [list $nmos_tracks $base $pmos_tracks $pmos_y] {
        foreach track $tracks {
            lassign $track net y
            set y [expr {$y0 + $y}]
            lappend leaf_tracks [list $net $y]
            set spine_at [dict get $spine_x $net]
            wire metal2 [dict get $band track] $spine_at $y [expr {$leaf_x + 0.2}] $y
            via1_at $spine_at $y
            dict lappend spine_ys $net $y
        }
    }

    # Stack the pnp pair, the mirror units and the MIM left of the channel
    set pnp_y $base
    set pnp [place_cell pnp_pair XQ 0 $pnp_y]
    set pnp_top [lindex $pnp 3]
    set mirror_y [expr {$pnp_top + $block_gap}]
    set mirror0 [place_cell mirror_unit Xn0 0 $mirror_y]
    set mirror_height [expr {[lindex $mirror0 3] - [lindex $mirror0 1]}]
    set mirror1 [place_cell mirror_unit Xn1 0 [expr {$mirror_y + $mirror_height + $mirror_gap}]]
    set mirror_top [lindex $mirror1 3]
    set mim_y [expr {$mirror_top + $block_gap + $mim_surround}]
    lassign [mim_draw $parameters $mim_surround $mim_y] tab_x tab_y1 tab_y2 plate_x plate_y1 plate_y2
    set jog [expr {$column_width + 0.8}]

    # Wire the pnp pair
    lassign [dict get $pnp_ports e1] layer x y
    set x [expr {$x + [lindex $pnp 0]}]
    set line_low [expr {$pnp_top + 1.0}]
    wire metal2 0.6 $x [expr {$pnp_top - 0.3}] $x [expr {$line_low + 0.3}]
    via2_at $x [expr {$line_low + 0.3}]
    column_line $parameters a $x [expr {$line_low + 0.3}] $line_low [expr {$mirror_y - 1.0}] $jog
    set e8_x [expr {[lindex [dict get $pnp_ports e8] 1] + [lindex $pnp 0]}]
    set ring_x [expr {[lindex $pnp 2] - [dict get $ring ring] / 2}]
    set y [expr {$pnp_y + 3.0}]
    via1_at $ring_x $y
    via2_at $ring_x $y
    column_line $parameters vss $ring_x $y [expr {$pnp_y + 1.0}] [expr {$pnp_top - 1.0}] [expr {$jog + 1.0}]

    # Wire each mirror unit's gate to its drain and both to nbias
    set ring_x [expr {[lindex $mirror0 2] - [dict get $ring ring] / 2}]
    set jog_index 2
    foreach unit [list $mirror0 $mirror1] {
        lassign [dict get $mirror_ports d] layer dx dy
        lassign [dict get $mirror_ports g] layer gx gy
        set dx [expr {$dx + [lindex $unit 0]}]
        set dy [expr {$dy + [lindex $unit 1]}]
        set gx [expr {$gx + [lindex $unit 0]}]
        set gy [expr {$gy + [lindex $unit 1]}]
        via1_at $dx $dy
        via1_at $gx $gy
        wire metal2 0.32 $gx $gy $dx $gy
        wire metal2 0.32 $dx $gy $dx $dy
        via2_at $dx $dy
        column_line $parameters nbias $dx $dy [expr {$dy - 1.5}] [expr {$dy + 1.5}] [expr {$jog + $jog_index}]
        incr jog_index
    }
    set ring_half [expr {[dict get $ring ring] / 2}]
    wire metal1 [dict get $ring ring] $ring_x [expr {$mirror_y + $mirror_height - $ring_half}] $ring_x [expr {[lindex $mirror1 1] + $ring_half}]
    set y [expr {$mirror_y + 0.8}]
    via1_at $ring_x $y
    via2_at $ring_x $y
    column_line $parameters vss $ring_x $y [expr {$mirror_y + 0.5}] [expr {$mirror_y + 1.2}] [expr {$jog + $jog_index}]

    # Wire the MIM plates
    column_line $parameters k $tab_x [expr {($tab_y1 + $tab_y2) / 2}] [expr {$tab_y1 + 0.3}] [expr {$tab_y2 - 0.3}] $jog
    column_line $parameters vdd $plate_x [expr {$plate_y1 + 2.0}] [expr {$plate_y1 + 0.5}] $plate_y2 $jog

    # Join the resistor ports and the pnp's e8 on metal3 tracks under the blocks
    set band_points [dict create]
    foreach net $band_nets {
        lassign [dict get $resistor_ports $net] layer x y
        dict lappend band_points $net [list [expr {$x + [lindex $resistors 0]}] [expr {$y + [lindex $resistors 1]}] $layer]
    }
    dict lappend band_points e8 [list $e8_x [expr {$pnp_y + 0.3}] metal2]
    set index 0
    foreach net $band_nets {
        set y [expr {$band_y + $index * $band_pitch}]
        set xs {}
        foreach point [dict get $band_points $net] {
            lassign $point x pin_y layer
            if {$layer eq "metal1"} {
                via1_at $x $pin_y
            }
            wire metal2 0.32 $x $pin_y $x $y
            via2_at $x $y
            lappend xs $x
        }
        if {[dict exists $spine_x $net]} {
            set spine_at [dict get $spine_x $net]
            via1_at $spine_at $y
            via2_at $spine_at $y
            dict lappend spine_ys $net $y
            lappend xs $spine_at
        }
        wire metal3 $line [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        incr index
    }

    # Run the spines and bring the ports out at the top edge
    set top [expr {max($pmos_y + [lindex $pmos_size 1], $mim_y + $mim + $mim_surround) + 1.0}]
    set index 1
    foreach net $spine_nets {
        set x [dict get $spine_x $net]
        set ys [dict get $spine_ys $net]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net in $port_nets} {
            set high $top
        }
        wire metal1 $spine $x [tcl::mathfunc::min {*}$ys] $x $high
    }
    foreach net $port_nets {
        set x [dict get $spine_x $net]
        port_label $net $index metal1 [expr {$x - $spine / 2}] [expr {$top - 0.5}] [expr {$x + $spine / 2}] [expr {$top + $spine / 2}]
        incr index
    }
    units microns
    select top cell
    puts "reference: cell [format {%.3f x %.3f} [expr {[lindex [box values] 2] - [lindex [box values] 0]}] [expr {[lindex [box values] 3] - [lindex [box values] 1]}]] um"
    units internal
    drc_report reference
    save_cell reference mag/reference.tcl
}

# Save from inside the output folder, build/mag unless MAG_OUT names another, so that the cells keep their names
set source [file normalize [file dirname [info script]]]
set output [file join [file dirname $source] build mag]
if {[info exists env(MAG_OUT)]} {
    set output [file normalize $env(MAG_OUT)]
}
file mkdir $output
cd $output
addpath $source
units internal
snap internal
drc off
reference_draw $top_parameters $mos_parameters $band_parameters $ring_parameters $pmos_rows $nmos_rows $spine_nets $port_nets
quit -noprompt
