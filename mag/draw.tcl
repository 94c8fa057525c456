# Drawing helpers shared by the generators

# Sizes of a drawn MOS strip, um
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

# Bands and tap rings of the reference's MOS groups, which the distributor's legs share, um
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

proc paint_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc port_label {name index layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

# List the four sides of a rectangular ring as boxes
proc ring_sides {x1 y1 x2 y2 width} {
    list $x1 $y1 $x2 [expr {$y1 + $width}] \
        $x1 [expr {$y2 - $width}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $width}] $y2 \
        [expr {$x2 - $width}] $y1 $x2 $y2
}

# Paint a rectangular ring, its contacts in a strip down the middle
proc paint_ring {layers contacts x1 y1 x2 y2 width contact_width} {
    foreach {a1 b1 a2 b2} [ring_sides $x1 $y1 $x2 $y2 $width] {
        foreach layer $layers {
            paint_box $layer $a1 $b1 $a2 $b2
        }
    }
    set inset [expr {($width - $contact_width) / 2}]
    set sides [ring_sides [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] $contact_width]
    foreach {a1 b1 a2 b2} $sides {
        foreach layer $contacts {
            paint_box $layer $a1 $b1 $a2 $b2
        }
    }
}

# Report Magic's DRC of the cell in the edit window
proc drc_report {cell} {
    select top cell
    drc on
    drc style drc(full)
    drc check
    drc catchup
    puts "$cell: [drc list count total] DRC errors in Magic"
    foreach {why boxes} [drc listall why] {
        puts "$cell: [llength $boxes] x $why"
    }
    drc off
}

# Open a cell and clear what an earlier run left in it
proc fresh_cell {cell} {
    load $cell -silent
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
    select clear
}

# Save a cell in the current folder, naming its generator
proc save_cell {cell generator} {
    property generator $generator
    save $cell

    # Drop the timestamps so that a redraw leaves the file unchanged
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    regsub -all -line {^timestamp .*\n} $text "" text

    # Drop the folders of the subcells, which the reader's search path finds
    regsub -all -line {^(use \S+ +\S+) +\S+$} $text {\1} text
    set handle [open $cell.mag w]
    puts -nonewline $handle $text
    close $handle
    puts "$cell: wrote [file join [pwd] $cell.mag]"
}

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

# Drop from metal3 to metal4 at a point
proc via3_at {x y} {
    paint_pad metal3 $x $y 0.52
    paint_pad metal4 $x $y 0.52
    paint_pad via3 $x $y 0.32
}

# Paint a wire between two points along one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Snap a length in um to the 0.005 um grid
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Read a saved cell's text and its size in um of one unit
proc mag_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    return [list $text $scale]
}

# Read the port label rectangles of a saved cell, um
proc label_boxes {path} {
    lassign [mag_read $path] text scale
    set ports [dict create]
    foreach {-> layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)\s*$} $text] {
        dict set ports $name [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
            [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
    }
    return $ports
}

# Read the port labels of a saved cell, centres in um
proc cell_ports {cell} {
    global source
    set path $cell.mag
    if {![file exists $path]} {
        set path [file join $source $cell.mag]
    }
    set ports [dict create]
    dict for {name box} [label_boxes $path] {
        lassign $box layer x1 y1 x2 y2
        dict set ports $name [list $layer [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return $ports
}

# Place a cell with its origin at a point, then turn it in place; return its box in um
proc place_cell {cell name x y {turns {}}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    identify $name
    foreach turn $turns {
        $turn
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

# Draw an n+ diode to the substrate under a metal1 line, contacted at its centre
proc antenna_diode {parameters x y size} {
    dict with parameters {}
    set half [expr {$contact / 2.0}]
    set li_half [expr {$half + $li_end}]
    paint_pad ndiode $x $y $size
    paint_pad ndic $x $y $contact
    paint_pad locali $x $y [expr {2 * $li_half}]
    paint_pad viali $x $y $contact
    paint_box metal1 [expr {$x - $half - $m1_enclosure}] [expr {$y - $half - $m1_end}] \
        [expr {$x + $half + $m1_enclosure}] [expr {$y + $half + $m1_end}]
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
        set left Inf
        foreach pin $pins {
            lassign $pin name x pin_y side
            if {$name ne $net || $side ne $direction} {
                continue
            }
            wire metal1 $stub $x $pin_y $x $y
            via1_at $x $y
            set right [expr {max($right, $x)}]
            set left [expr {min($left, $x)}]
        }

        # Start a short band's track at its first pin, so that it couples to fewer neighbours
        if {![dict exists $parameters short] || ![dict get $parameters short]} {
            set left 0
        }
        wire metal2 $track $left $y $right $y
        lappend tracks [list $net $y $left]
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
proc mos_group_draw {cell type rows ring_net gap tap_rows bars mos band ring_parameters {generator mag/reference.tcl}} {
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
        lassign $track net track_y left
        if {$net eq $ring_net} {
            if {$left > $ring_x} {
                wire metal2 [dict get $band track] $ring_x $track_y $left $track_y
            }
            via1_at $ring_x $track_y
        }
    }
    set size [list [expr {$x2 + $well}] [expr {$y2 + $well}]]
    puts "$cell: [llength $rows] rows, [llength $tracks] tracks, cell [format {%.3f x %.3f} {*}$size] um"
    drc_report $cell
    save_cell $cell $generator
    return [list $size $tracks]
}

# Paint a MIM's cap, its metal3 bottom plate and its contact to a metal4 top plate
proc mim_plates {x1 y1 x2 y2 surround contact_surround} {
    paint_box mimcap $x1 $y1 $x2 $y2
    paint_box metal3 [expr {$x1 - $surround}] [expr {$y1 - $surround}] [expr {$x2 + $surround}] [expr {$y2 + $surround}]
    paint_box mimcc [expr {$x1 + $contact_surround}] [expr {$y1 + $contact_surround}] \
        [expr {$x2 - $contact_surround}] [expr {$y2 - $contact_surround}]
    set cover [expr {$contact_surround - 0.01}]
    paint_box metal4 [expr {$x1 + $cover}] [expr {$y1 + $cover}] [expr {$x2 - $cover}] [expr {$y2 - $cover}]
}

# Draw the MIM with its top plate on metal4 and its bottom plate on metal3; return the net points
proc mim_draw {parameters x y} {
    dict with parameters {}
    set x2 [expr {$x + $mim}]
    set y2 [expr {$y + $mim}]
    mim_plates $x $y $x2 $y2 $mim_surround $mim_contact_surround

    # Take the top plate off the cap on metal4 to a metal3 island
    set tab_y1 [expr {$y2 - 4.0}]
    set tab_y2 [expr {$y2 - $mim_contact_surround}]
    set tab_x [expr {$x2 + $mim_surround + $mim_tab}]
    paint_box metal4 [expr {$x2 - 1.0}] $tab_y1 [expr {$tab_x + 1.0}] $tab_y2
    paint_box metal3 [expr {$tab_x - 0.6}] $tab_y1 [expr {$tab_x + 1.0}] $tab_y2
    paint_box via3 [expr {$tab_x - 0.3}] [expr {$tab_y1 + 0.3}] [expr {$tab_x + 0.7}] [expr {$tab_y2 - 0.3}]
    return [list [expr {$tab_x + 1.0}] $tab_y1 $tab_y2 [expr {$x2 + $mim_surround}] [expr {$y - $mim_surround}] [expr {$tab_y1 - 0.8}]]
}

# Draw one resistor about the origin in the edit cell with the kit's generator;
# return its outline and top pad
proc resistor_unit_paint {device width length} {
    set kit [dict merge [sky130::${device}_defaults] [dict create guard 0 nx 1 m 1 w $width l $length]]
    box values 0 0 0 0
    sky130::${device}_draw $kit

    # Measure the outline and the metal1 pad of the top end
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    box values 0um 0um [expr {$x2 + 1}]um [expr {$y2 + 1}]um
    select area metal1
    lassign [select bbox] a1 pad_bottom pad_half pad_top
    select clear
    units internal
    dict create half_width $x2 half_height $y2 pad_half $pad_half pad_bottom $pad_bottom pad_top $pad_top
}

# Draw a MIM in its own cell, both plates brought to metal3 ports on the left edge
proc mim_cell_draw {cell side top bottom parameters generator} {
    dict with parameters {}
    fresh_cell $cell
    set x1 [expr {$mim_island + $mim_tab_gap}]
    set y1 [expr {$mim_port + 2 * $mim_surround}]
    set x2 [expr {$x1 + $side}]
    set y2 [expr {$y1 + $side}]

    # Cap and its plates
    mim_plates $x1 $y1 $x2 $y2 $mim_surround $mim_contact_surround

    # Take the top plate to a metal3 island on the left edge
    set tab_y2 [expr {$y2 - $mim_contact_surround}]
    set tab_y1 [expr {$tab_y2 - $mim_tab}]
    paint_box metal4 0 $tab_y1 [expr {$x1 + 1.0}] $tab_y2
    paint_box metal3 0 $tab_y1 $mim_island $tab_y2
    paint_box via3 0.3 [expr {$tab_y1 + 0.3}] [expr {$mim_island - 0.3}] [expr {$tab_y2 - 0.3}]
    port_label $top 1 metal3 0 $tab_y1 $mim_island $tab_y2

    # Run the bottom plate out under the cap to the left edge
    paint_box metal3 0 0 [expr {$x2 + $mim_surround}] $mim_port
    paint_box metal3 [expr {$x1 - $mim_surround}] 0 [expr {$x2 + $mim_surround}] $y1
    port_label $bottom 2 metal3 0 0 $mim_island $mim_port
    puts "$cell: MIM [format {%.2f x %.2f} $side $side] um, top plate $top, bottom plate $bottom"
    drc_report $cell
    save_cell $cell $generator
    return [list [expr {$x2 + $mim_surround}] [expr {$y2 + $mim_surround}]]
}
