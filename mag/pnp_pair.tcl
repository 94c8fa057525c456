# Draw pnp_pair

source [file join [file dirname [info script]] draw.tcl]

# Sizes, um
# The emitter contact sits 0.08 in from the emitter edge, not 0.06, so that li
# ending at the emitter edge still overlaps the contact by 0.08 (li.5).
set unit_parameters [dict create \
    emitter 3.40 \
    emitter_contact_inset 0.08 \
    via_inset 0.10 \
    base_space 0.30 \
    ring 0.41 \
    ring_contact 0.17 \
    well_enclosure 0.18]

set pair_parameters [dict create \
    well_space 1.27 \
    ring 0.41 \
    ring_contact 0.17 \
    strap 0.50 \
    link 0.80 \
    route 0.60 \
    via 0.60 \
    via_enclosure 0.06 \
    pad 0.40]

# Draw one pnp unit about the origin
proc pnp_unit_draw {parameters} {
    dict with parameters {}
    fresh_cell pnp_unit

    # Draw the base well
    set half [expr {$emitter / 2}]
    set ring_inner [expr {$half + $base_space}]
    set ring_outer [expr {$ring_inner + $ring}]
    set well [expr {$ring_outer + $well_enclosure}]
    paint_box pnp -$well -$well $well $well

    # Draw the emitter and its contact
    set contact [expr {$half - $emitter_contact_inset}]
    set via [expr {$contact - $via_inset}]
    paint_box pdiff -$half -$half $half $half
    paint_box pdc -$contact -$contact $contact $contact
    paint_box locali -$half -$half $half $half
    paint_box viali -$via -$via $via $via
    paint_box metal1 -$contact -$contact $contact $contact

    # Draw the base ring
    paint_ring {nsd locali} nsc -$ring_outer -$ring_outer $ring_outer $ring_outer $ring $ring_contact

    drc_report pnp_unit
    save_cell pnp_unit mag/pnp_pair.tcl
    return [expr {2 * $well}]
}

# Tile nine units around Q1 and wire them
proc pnp_pair_draw {parameters unit_parameters} {
    dict with parameters {}
    set well [pnp_unit_draw $unit_parameters]
    set emitter_half [expr {[dict get $unit_parameters emitter] / 2}]
    set contact_half [expr {$emitter_half - [dict get $unit_parameters emitter_contact_inset]}]
    set base_inner [expr {$emitter_half + [dict get $unit_parameters base_space]}]
    fresh_cell pnp_pair

    # Place the units
    set pitch [expr {$well + $well_space}]
    set margin [expr {$well_space / 2 + $ring / 2}]
    set size [expr {3 * $pitch - $well_space + 2 * $margin}]
    set first [expr {$margin + $well / 2}]
    puts "pnp_pair: unit [format %.3f $well] um, pitch [format %.3f $pitch] um, cell [format {%.3f x %.3f} $size $size] um"
    set names {Q8a Q8b Q8c Q8d Q1 Q8e Q8f Q8g Q8h}
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set x [expr {$first + $column * $pitch}]
            set y [expr {$first + (2 - $row) * $pitch}]
            box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
            getcell pnp_unit child 0 0
            identify [lindex $names [expr {3 * $row + $column}]]
        }
    }

    # Draw the collector grid in the gaps between wells
    set lines {}
    for {set k 0} {$k < 4} {incr k} {
        lappend lines [expr {$k * $pitch + $ring / 2}]
    }
    set inset [expr {($ring - $ring_contact) / 2}]
    foreach centre $lines {
        set a1 [expr {$centre - $ring / 2}]
        set a2 [expr {$centre + $ring / 2}]
        foreach {x1 y1 x2 y2} [list 0 $a1 $size $a2  $a1 0 $a2 $size] {
            paint_box psd $x1 $y1 $x2 $y2
            paint_box locali $x1 $y1 $x2 $y2
        }
        set c1 [expr {$a1 + $inset}]
        set c2 [expr {$a2 - $inset}]
        foreach {x1 y1 x2 y2} [list $inset $c1 [expr {$size - $inset}] $c2 \
                $c1 $inset $c2 [expr {$size - $inset}]] {
            paint_box psc $x1 $y1 $x2 $y2
        }
    }

    # Tie every base ring to the collector grid on all four sides
    set strap_half [expr {$strap / 2}]
    set reach [expr {($well + $well_space) / 2}]
    foreach x [list $first [expr {$first + $pitch}] [expr {$first + 2 * $pitch}]] {
        foreach y [list $first [expr {$first + $pitch}] [expr {$first + 2 * $pitch}]] {
            paint_box locali [expr {$x - $reach}] [expr {$y - $strap_half}] [expr {$x - $base_inner}] [expr {$y + $strap_half}]
            paint_box locali [expr {$x + $base_inner}] [expr {$y - $strap_half}] [expr {$x + $reach}] [expr {$y + $strap_half}]
            paint_box locali [expr {$x - $strap_half}] [expr {$y - $reach}] [expr {$x + $strap_half}] [expr {$y - $base_inner}]
            paint_box locali [expr {$x - $strap_half}] [expr {$y + $base_inner}] [expr {$x + $strap_half}] [expr {$y + $reach}]
        }
    }

    # Cover the outer ring in metal1 for vss
    set far [expr {$size - $ring}]
    foreach {x1 y1 x2 y2} [list 0 0 $size $ring  0 $far $size $size  0 0 $ring $size  $far 0 $size $size] {
        paint_box metal1 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list $inset $inset [expr {$size - $inset}] [expr {$ring - $inset}] \
            $inset [expr {$far + $inset}] [expr {$size - $inset}] [expr {$size - $inset}] \
            $inset $inset [expr {$ring - $inset}] [expr {$size - $inset}] \
            [expr {$far + $inset}] $inset [expr {$size - $inset}] [expr {$size - $inset}]] {
        paint_box viali $x1 $y1 $x2 $y2
    }

    # Join the eight outer emitters in a loop of metal1
    set link_half [expr {$link / 2}]
    set low $first
    set middle [expr {$first + $pitch}]
    set high [expr {$first + 2 * $pitch}]
    foreach {x1 y1 x2 y2} [list $low $low $middle $low  $middle $low $high $low \
            $low $high $middle $high  $middle $high $high $high \
            $low $low $low $middle  $low $middle $low $high \
            $high $low $high $middle  $high $middle $high $high] {
        if {$y1 == $y2} {
            paint_box metal1 [expr {$x1 + $contact_half}] [expr {$y1 - $link_half}] [expr {$x2 - $contact_half}] [expr {$y1 + $link_half}]
        } else {
            paint_box metal1 [expr {$x1 - $link_half}] [expr {$y1 + $contact_half}] [expr {$x1 + $link_half}] [expr {$y2 - $contact_half}]
        }
    }

    # Bring e1 out of the top and e8 out of the bottom on metal2
    set via_half [expr {$via / 2}]
    set route_half [expr {$route / 2}]
    foreach {y edge} [list $middle $size  $low 0] {
        paint_box via1 [expr {$middle - $via_half}] [expr {$y - $via_half}] [expr {$middle + $via_half}] [expr {$y + $via_half}]
        paint_box metal2 [expr {$middle - $via_half - $via_enclosure}] [expr {$y - $via_half - $via_enclosure}] [expr {$middle + $via_half + $via_enclosure}] [expr {$y + $via_half + $via_enclosure}]
        paint_box metal2 [expr {$middle - $route_half}] [expr {min($y, $edge)}] [expr {$middle + $route_half}] [expr {max($y, $edge)}]
    }

    # Label the ports in schematic order
    set pad_half [expr {$pad / 2}]
    port_label e1 1 metal2 [expr {$middle - $pad_half}] [expr {$size - $pad}] [expr {$middle + $pad_half}] $size
    port_label e8 2 metal2 [expr {$middle - $pad_half}] 0 [expr {$middle + $pad_half}] $pad
    port_label vss 3 metal1 0 [expr {$middle - $pad_half}] $ring [expr {$middle + $pad_half}]

    drc_report pnp_pair
    save_cell pnp_pair mag/pnp_pair.tcl
}

# Save from inside mag: a cell saved under a path takes the path as its name,
# and getcell would then not find pnp_unit.
cd mag
units internal
snap internal
drc off
pnp_pair_draw $pair_parameters $unit_parameters
quit -noprompt
