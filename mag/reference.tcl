# Draw reference

source [file join [file dirname [info script]] draw.tcl]

# Sizes, um
set top_parameters [dict create \
    pmos_gap 0.80 \
    nmos_gap 1.40 \
    spine_pitch 0.70 \
    spine 0.32 \
    channel_margin 0.40 \
    line 0.50 \
    line_space 1.00 \
    block_gap 2.00 \
    unit_gap 1.00 \
    resistor_gap 1.00 \
    band_reach 1.00 \
    join_pitch 0.62 \
    port_inset 0.60 \
    strap 1.00 \
    diode 0.42 \
    diode_drop 0.90 \
    port_reach 0.30 \
    mim 16.0 \
    mim_surround 0.20 \
    mim_contact_surround 0.20 \
    mim_tab 3.00]

# PMOS unit, um: 2/20, because the copies of gp and gc into the distributor's legs set the spread of its top tap
set unit_width 2
set unit_length 20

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

# Spines in the channel, left to right: the NMOS side, then the PMOS side.
# Keep b left of c with a spine between them, so that their metal3 runs up from the
# resistor array neither cross nor crowd each other.
set nmos_spines {a b k c trim0 trim1 trim2 vss gp gc gn nbias t0 t1 t2}
set pmos_spines {vdd vss gp gc gn t0 t1 t2 nbias}
set port_nets {vdd vss nbias trim0 trim1 trim2 gp gc}

# Expand the PMOS pair list of a row into one strip with a dummy at each end
proc pmos_strip_of {row} {
    global unit_width unit_length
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
    return [list $unit_width $unit_length $nodes $gates]
}

# Pick a free height for a metal3 line that lands on a spine
proc free_y {net x target low high spacing} {
    global claims line_ys
    for {set step 0} {$step < 400} {incr step} {
        set y [expr {$target + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * 0.05}]
        if {$y < $low || $y > $high} {
            continue
        }
        set clear 1
        foreach claim $claims {
            lassign $claim name claim_y x1 x2
            if {$name ne $net && $x > $x1 - 0.5 && $x < $x2 + 0.5 && abs($y - $claim_y) < 0.65} {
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

# Run a metal3 line from a block to a spine, with a jog to a free height
proc column_line {parameters net side x y low high jog_x} {
    global spine_x spine_ys
    set line [dict get $parameters line]
    set spine [dict get $spine_x "$side $net"]
    set free [free_y $net $spine $y $low $high [dict get $parameters line_space]]
    if {abs($free - $y) > 0.001} {
        wire metal3 $line $x $y $jog_x $y
        wire metal3 $line $jog_x $y $jog_x $free
        set x $jog_x
    }
    wire metal3 $line $x $free $spine $free
    via1_at $spine $free
    via2_at $spine $free
    dict lappend spine_ys "$side $net" $free
}

# Assemble the reference cell
proc reference_draw {parameters mos band ring pmos_rows nmos_rows nmos_spines pmos_spines port_nets} {
    global spine_x spine_ys claims line_ys
    dict with parameters {}

    # Draw the MOS groups
    set pmos_strips {}
    foreach row $pmos_rows {
        lappend pmos_strips [list [pmos_strip_of $row]]
    }
    lappend pmos_strips {{0.42 8 {gp vss} {gn}}}
    lassign [mos_group_draw ref_pmos p $pmos_strips vdd $pmos_gap 0 {1 4 6} $mos $band $ring] pmos_size pmos_tracks
    lassign [mos_group_draw ref_nmos n $nmos_rows vss $nmos_gap 2 {} $mos $band $ring] nmos_size nmos_tracks
    fresh_cell reference

    # Read the unit ports
    set resistor_ports [cell_ports ref_resistors]
    set pnp_ports [cell_ports pnp_pair]
    set mirror_ports [cell_ports mirror_unit]
    set track [dict get $band track]

    # Lay the resistor array along the bottom with its ports on the left edge.
    # Turning it clockwise and then flipping it transposes it, so a port at (x, y) lands at (y, x).
    set resistors [place_cell ref_resistors XR 0 0 {clockwise upsidedown}]
    set resistor_top [lindex $resistors 3]
    dict for {net port} $resistor_ports {
        lassign $port layer x y
        dict set resistor_ports $net [list $layer [expr {[lindex $resistors 0] + $y}] [expr {[lindex $resistors 1] + $x}]]
    }
    puts "reference: resistor array turned on its side, [format {%.3f x %.3f} [lindex $resistors 2] $resistor_top] um"

    # Stack the pnp pair with the MIM beside it, and the NMOS group above them.
    # The NMOS group goes in mirrored, so that its tracks leave on the right towards the channel.
    set pnp_y [expr {$resistor_top + $resistor_gap}]
    set pnp [place_cell pnp_pair XQ 0 $pnp_y]
    set pnp_top [lindex $pnp 3]
    set mim_x [expr {[lindex $pnp 2] + $unit_gap + $mim_surround}]
    lassign [mim_draw $parameters $mim_x [expr {$pnp_y + $mim_surround}]] tab_x tab_y1 tab_y2 plate_x plate_y1 plate_y2
    set nmos_y [expr {$pnp_top + $block_gap}]
    set nmos_x [expr {$track / 2}]
    set nmos [place_cell ref_nmos XN $nmos_x $nmos_y {sideways}]
    set nmos_edge [expr {[lindex $nmos 0] + [lindex $nmos 2] - $nmos_x}]
    set jog [expr {$tab_x + 0.8}]

    # Set out the spines clear of the NMOS group and the jogs, a shared net on either side
    set channel [expr {max([lindex $nmos 2], $jog + 2.0 + $line)}]
    set spine_x [dict create]
    set spine_ys [dict create]
    set x [expr {$channel + $channel_margin}]
    foreach side {n p} nets [list $nmos_spines $pmos_spines] {
        foreach net $nets {
            dict set spine_x "$side $net" $x
            set x [expr {$x + $spine_pitch}]
        }
    }
    set leaf_x [expr {$x - $spine_pitch + $channel_margin}]
    puts "reference: channel of [dict size $spine_x] spines at x [format %.3f $channel], PMOS group at x [format %.3f $leaf_x]"

    # Put the mirror units side by side on the right with the PMOS group above them
    set mirror_y [expr {$resistor_top + $resistor_gap}]
    set mirror0 [place_cell mirror_unit Xn0 [expr {$leaf_x + $unit_gap}] $mirror_y]
    set mirror1 [place_cell mirror_unit Xn1 [expr {[lindex $mirror0 2] + $unit_gap}] $mirror_y]
    set pmos_y [expr {[lindex $mirror0 3] + $block_gap}]
    set pmos [place_cell ref_pmos XP $leaf_x $pmos_y]

    # Take the group tracks out to their spines
    set claims {}
    set line_ys {}
    foreach {side tracks y0 edge reach} [list n $nmos_tracks $nmos_y $nmos_edge -0.2 p $pmos_tracks $pmos_y $leaf_x 0.2] {
        foreach entry $tracks {
            lassign $entry net y
            set y [expr {$y0 + $y}]
            set spine_at [dict get $spine_x "$side $net"]
            wire metal2 $track $spine_at $y [expr {$edge + $reach}] $y
            via1_at $spine_at $y
            dict lappend spine_ys "$side $net" $y
            lappend claims [list $net $y [expr {min($spine_at, $edge)}] [expr {max($spine_at, $edge)}]]
        }
    }

    # Join the two spines of each shared net on metal2 under the PMOS group
    set band_y [expr {$resistor_top + $band_reach}]
    set index 0
    foreach net $pmos_spines {
        if {![dict exists $spine_x "n $net"]} {
            continue
        }
        set y [expr {$band_y + $index * $join_pitch}]
        set x1 [dict get $spine_x "n $net"]
        set x2 [dict get $spine_x "p $net"]
        wire metal2 $track $x1 $y $x2 $y
        via1_at $x1 $y
        via1_at $x2 $y
        dict lappend spine_ys "n $net" $y
        dict lappend spine_ys "p $net" $y
        lappend claims [list $net $y $x1 $x2]
        incr index
    }

    # Carry b and c over the array on metal3 and up to their spines
    foreach net {b c} {
        lassign [dict get $resistor_ports $net] layer x y
        set x [expr {$x + $port_inset}]
        set spine_at [dict get $spine_x "n $net"]
        via2_at $x $y
        wire metal3 $line $x $y $spine_at $y
        wire metal3 $line $spine_at $y $spine_at $band_y
        via2_at $spine_at $band_y
        via1_at $spine_at $band_y
        dict lappend spine_ys "n $net" $band_y
    }
    lappend line_ys $band_y

    # Carry e8 over the array to the pnp pair
    lassign [dict get $resistor_ports e8] layer x y
    set x [expr {$x + $port_inset}]
    set e8_x [expr {[lindex [dict get $pnp_ports e8] 1] + [lindex $pnp 0]}]
    set e8_y [expr {$pnp_y + $port_inset}]
    via2_at $x $y
    wire metal3 $line $x $y $e8_x $y
    wire metal3 $line $e8_x $y $e8_x $e8_y
    via2_at $e8_x $e8_y

    # Strap the rings of the pnp pair and the mirror units to the array's ring, which the vss spine meets
    set ring_width [dict get $ring ring]
    set strap_y1 [expr {$resistor_top - $ring_width}]
    set strap_y2 [expr {$pnp_y + $ring_width}]
    paint_box metal1 [lindex $pnp 0] $strap_y1 [expr {[lindex $pnp 0] + $strap}] $strap_y2
    foreach unit [list $mirror0 $mirror1] {
        set x [expr {[lindex [dict get $mirror_ports vss] 1] + [lindex $unit 0]}]
        paint_box metal1 [expr {$x - $strap / 2}] $strap_y1 [expr {$x + $strap / 2}] [expr {[lindex $unit 1] + $ring_width}]
    }
    dict lappend spine_ys "n vss" [expr {$resistor_top - $ring_width / 2}]

    # Wire the pnp pair's e1 to a
    lassign [dict get $pnp_ports e1] layer x y
    set x [expr {$x + [lindex $pnp 0]}]
    set y [expr {($pnp_top + $nmos_y) / 2}]
    wire metal2 0.6 $x [expr {$pnp_top - 0.3}] $x $y
    via2_at $x $y
    column_line $parameters a n $x $y [expr {$pnp_top + 0.5}] [expr {$nmos_y - 0.5}] $jog

    # Wire the MIM plates
    column_line $parameters k n $tab_x [expr {($tab_y1 + $tab_y2) / 2}] [expr {$tab_y1 + 0.3}] [expr {$tab_y2 - 0.3}] [expr {$jog + 1.0}]
    column_line $parameters vdd p $plate_x [expr {$plate_y1 + 2.0}] [expr {$plate_y1 + 0.5}] $plate_y2 [expr {$jog + 2.0}]

    # Tie each mirror unit's gate to its drain
    set drains {}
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
        lappend drains [list $dx $dy]
    }

    # Run nbias from the far drain across the near one, so that any jog comes after both
    lassign [lindex $drains end] dx dy
    column_line $parameters nbias p $dx $dy [expr {$dy - 1.5}] [expr {$dy + 1.5}] [expr {$leaf_x + $unit_gap / 2}]

    # Run the spines and bring the ports out at the top edge.
    # End them a little past the groups, since the GDS grows the high-voltage marker beyond the taps.
    set top [expr {max([lindex $nmos 3], [lindex $pmos 3]) + $port_reach - $spine / 2}]
    set port_x [dict create]
    dict for {key x} $spine_x {
        lassign $key side net
        set ys [dict get $spine_ys $key]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net in $port_nets && ($side eq "n" || ![dict exists $spine_x "n $net"])} {
            set high $top
            dict set port_x $net $x
        }
        wire metal1 $spine $x [tcl::mathfunc::min {*}$ys] $x $high
    }

    # Tie each trim gate to an n+ diode, because the trim pins reach the top edge of the block on long metal3
    foreach net {trim0 trim1 trim2} {
        antenna_diode $mos [dict get $port_x $net] [expr {$top - $diode_drop}] $diode
    }
    set index 1
    foreach net $port_nets {
        set x [dict get $port_x $net]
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
reference_draw $top_parameters $mos_parameters $band_parameters $ring_parameters $pmos_rows $nmos_rows $nmos_spines $pmos_spines $port_nets
quit -noprompt
