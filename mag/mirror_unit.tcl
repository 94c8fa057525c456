# Draw mirror_unit

# Sizes, um
set ring 0.41
set ring_contact 0.12
set tap_space 0.37
set m1_length 8.0
set m2_length 2.0
set width 4.0
set gap 0.30
set contact 0.17
set contact_gate 0.055
set poly_overhang 0.13
set poly_contact_space 0.19
set poly_contact_tap 0.235
set pad 0.32
set diff_enclosure 0.04
set diff_end 0.06
set poly_enclosure 0.05
set li_end 0.08
set m1_enclosure 0.03
set m1_end 0.06

proc paint_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc port_label {name index x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.1um 0 0 0 c metal1
    port make $index
}

units internal
snap internal
drc off
load mirror_unit -silent

# Place the channel along x
set diff_x1 [expr {$ring + $tap_space}]
set source_x1 [expr {$diff_x1 + $diff_enclosure}]
set source_x2 [expr {$source_x1 + $contact}]
set m1_x1 [expr {$source_x2 + $contact_gate}]
set m1_x2 [expr {$m1_x1 + $m1_length}]
set m2_x1 [expr {$m1_x2 + $gap}]
set m2_x2 [expr {$m2_x1 + $m2_length}]
set drain_x1 [expr {$m2_x2 + $contact_gate}]
set drain_x2 [expr {$drain_x1 + $contact}]
set diff_x2 [expr {$drain_x2 + $diff_enclosure}]
set cell_x [expr {$diff_x2 + $tap_space + $ring}]

set diff_y1 [expr {$ring + $tap_space}]
set diff_y2 [expr {$diff_y1 + $width}]
set bar_y1 [expr {$diff_y2 + $poly_overhang}]
set gate_contact_y1 [expr {$diff_y2 + $poly_contact_space}]
set gate_contact_y2 [expr {$gate_contact_y1 + $contact}]
set bar_y2 [expr {$gate_contact_y2 + $poly_enclosure}]
set ring_y [expr {$gate_contact_y2 + $poly_contact_tap}]
set cell_y [expr {$ring_y + $ring}]
puts "mirror_unit: cell [format {%.3f x %.3f} $cell_x $cell_y] um"

# Draw the tap ring
foreach {x1 y1 x2 y2} [list 0 0 $cell_x $ring  0 $ring_y $cell_x $cell_y \
        0 0 $ring $cell_y  [expr {$cell_x - $ring}] 0 $cell_x $cell_y] {
    paint_box mvpsubdiff $x1 $y1 $x2 $y2
    paint_box locali $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2
}
set inner [expr {$ring - $ring_contact}]
foreach {x1 y1 x2 y2} [list $ring_contact $ring_contact [expr {$cell_x - $ring_contact}] $inner \
        $ring_contact [expr {$cell_y - $inner}] [expr {$cell_x - $ring_contact}] [expr {$cell_y - $ring_contact}] \
        $ring_contact $ring_contact $inner [expr {$cell_y - $ring_contact}] \
        [expr {$cell_x - $inner}] $ring_contact [expr {$cell_x - $ring_contact}] [expr {$cell_y - $ring_contact}]] {
    paint_box mvpsc $x1 $y1 $x2 $y2
    paint_box viali $x1 $y1 $x2 $y2
}

# Draw the diffusion and both gates
paint_box mvndiff $diff_x1 $diff_y1 $diff_x2 $diff_y2
paint_box poly $m1_x1 [expr {$diff_y1 - $poly_overhang}] $m1_x2 $bar_y2
paint_box poly $m2_x1 [expr {$diff_y1 - $poly_overhang}] $m2_x2 $bar_y2
paint_box poly $m1_x1 $bar_y1 $m2_x2 $bar_y2

# Tie the source of M1 to the ring
set contact_y1 [expr {$diff_y1 + $diff_end}]
set contact_y2 [expr {$diff_y2 - $diff_end}]
paint_box mvndc $source_x1 $contact_y1 $source_x2 $contact_y2
paint_box locali 0 [expr {$contact_y1 - $li_end}] $source_x2 [expr {$contact_y2 + $li_end}]

# Contact the drain
paint_box mvndc $drain_x1 $contact_y1 $drain_x2 $contact_y2
paint_box locali $drain_x1 [expr {$contact_y1 - $li_end}] $drain_x2 [expr {$contact_y2 + $li_end}]
paint_box viali $drain_x1 $contact_y1 $drain_x2 $contact_y2
paint_box metal1 [expr {$drain_x1 - $m1_enclosure}] [expr {$contact_y1 - $m1_end}] [expr {$drain_x2 + $m1_enclosure}] [expr {$contact_y2 + $m1_end}]
set drain_x [expr {($drain_x1 + $drain_x2) / 2}]
set drain_y [expr {($diff_y1 + $diff_y2) / 2}]
paint_box metal1 [expr {$drain_x - $pad / 2}] [expr {$drain_y - $pad / 2}] [expr {$drain_x + $pad / 2}] [expr {$drain_y + $pad / 2}]

# Contact the gate bar
set bar_x1 [expr {$m1_x1 + 0.3}]
set bar_x2 [expr {$m2_x2 - 0.3}]
paint_box polycont $bar_x1 $gate_contact_y1 $bar_x2 $gate_contact_y2
paint_box locali [expr {$bar_x1 - $li_end}] $gate_contact_y1 [expr {$bar_x2 + $li_end}] $gate_contact_y2
paint_box viali [expr {$bar_x1 + 0.1}] $gate_contact_y1 [expr {$bar_x2 - 0.1}] $gate_contact_y2
paint_box metal1 [expr {$bar_x1 + 0.1 - $m1_end}] [expr {$gate_contact_y1 - $m1_enclosure}] [expr {$bar_x2 - 0.1 + $m1_end}] [expr {$gate_contact_y2 + $m1_enclosure}]
set gate_x [expr {($m1_x1 + $m2_x2) / 2}]
set gate_y [expr {$gate_contact_y2 + $m1_enclosure - $pad / 2}]
paint_box metal1 [expr {$gate_x - $pad / 2}] [expr {$gate_y - $pad / 2}] [expr {$gate_x + $pad / 2}] [expr {$gate_y + $pad / 2}]

# Label the ports in schematic order
port_label d 1 [expr {$drain_x - 0.1}] [expr {$drain_y - 0.1}] [expr {$drain_x + 0.1}] [expr {$drain_y + 0.1}]
port_label g 2 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.1}]
port_label vss 3 [expr {$gate_x - 0.1}] 0.1 [expr {$gate_x + 0.1}] 0.3

# Check and save
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
puts "mirror_unit: $count DRC errors in Magic"
foreach {why boxes} [drc listall why] {
    puts "mirror_unit: [llength $boxes] x $why"
}
save mag/mirror_unit

# Drop the timestamp so that a redraw leaves the file unchanged
set handle [open mag/mirror_unit.mag]
set text [read $handle]
close $handle
regsub -line {^timestamp .*\n} $text "" text
set handle [open mag/mirror_unit.mag w]
puts -nonewline $handle $text
close $handle
puts "mirror_unit: wrote mag/mirror_unit.mag"
quit -noprompt
