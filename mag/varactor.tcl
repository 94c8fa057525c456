# Draw varactor_hvt and varactor_lvt, and varactor_unit, one hvt device of varactor_bias's row with its piece of rf

source [file join [file dirname [info script]] draw.tcl]

# Cells and their kit devices
set varactors {
    varactor_hvt sky130_fd_pr__cap_var_hvt
    varactor_lvt sky130_fd_pr__cap_var_lvt
}

# Sizes, um
# The n-well is grown to 0.15 past the gate poly (varac.5), which the kit's generator leaves at 0.015,
# so the substrate ring is drawn here, 0.13 out from the well (diff/tap.11), instead of by the generator.
set varactor_parameters [dict create \
    w 5.0 \
    l 0.5 \
    poly_overlap 0.15 \
    ring_space 0.16 \
    ring 0.41 \
    ring_contact 0.17 \
    lead 0.46 \
    lead_end 0.8 \
    pad 0.46]

# The unit of varactor_bias's row: its width is the row's pitch, and the rf trunk runs across it on metal2
set unit_parameters [dict create \
    pitch 3.30 \
    trunk 1.00 \
    pad 0.32]

# Draw one varactor about the origin, where the kit's generator always draws it
proc varactor_draw {cell device parameters} {
    dict with parameters {}
    fresh_cell $cell
    set kit [dict merge [sky130::${device}_defaults] [dict create w $w l $l nf 1 m 1 guard 0]]
    sky130::${device}_draw $kit

    # Measure the well, the gate poly and the gate's top pad
    units microns
    select top cell
    box values -3um -4um 3um 4um
    select area nwell
    lassign [select bbox] well_x1 well_y1 well_x2 well_y2
    select area poly
    lassign [select bbox] poly_x1 poly_y1 poly_x2 poly_y2
    box values -0.3um [format %.3fum [expr {$poly_y2 - 0.3}]] 0.3um [format %.3fum $poly_y2]
    select area metal1
    lassign [select bbox] gate_x1 gate_y1 gate_x2 gate_y2
    select clear
    units internal

    # Grow the well past the gate poly
    set well_y2 [expr {max($well_y2, $poly_y2 + $poly_overlap)}]
    set well_y1 [expr {min($well_y1, $poly_y1 - $poly_overlap)}]
    paint_box nwell $well_x1 $well_y1 $well_x2 $well_y2

    # Ring the well with a substrate tap
    set x1 [expr {$well_x1 - $ring_space - $ring}]
    set y1 [expr {$well_y1 - $ring_space - $ring}]
    set x2 [expr {$well_x2 + $ring_space + $ring}]
    set y2 [expr {$well_y2 + $ring_space + $ring}]
    paint_ring {psd locali} psc $x1 $y1 $x2 $y2 $ring $ring_contact

    # Take the gate up across the ring on metal1
    set half [expr {$lead / 2}]
    set top [expr {$y2 + $lead_end}]
    paint_box metal1 -$half $gate_y1 $half $top

    # Label the ports in schematic order
    set pad_half [expr {$pad / 2}]
    port_label gate 1 metal1 -$pad_half [expr {$top - $pad}] $pad_half $top
    port_label well 2 metal1 -$pad_half -$pad_half $pad_half $pad_half
    port_label vss 3 locali $x1 [expr {-$pad_half}] [expr {$x1 + $ring}] $pad_half

    drc_report $cell
    save_cell $cell mag/varactor.tcl
}

# Draw the row's unit: the hvt cell, its gate up to a piece of the rf trunk and its well to a metal2 pad, ports rf, well, vss
proc varactor_unit_draw {parameters} {
    dict with parameters {}
    set ports [label_boxes varactor_hvt.mag]
    fresh_cell varactor_unit
    place_cell varactor_hvt Xvaractor 0 0
    lassign [dict get $ports gate] - gx1 gy1 gx2 gy2
    set gate_y [expr {($gy1 + $gy2) / 2}]
    via1_at 0 $gate_y
    set half [expr {$pitch / 2}]
    wire metal2 $trunk -$half $gate_y $half $gate_y
    via1_at 0 0
    set trunk_half [expr {$trunk / 2}]
    port_label rf 1 metal2 -$half [expr {$gate_y - $trunk_half}] $half [expr {$gate_y + $trunk_half}]
    set pad_half [expr {$pad / 2}]
    port_label well 2 metal2 -$pad_half -$pad_half $pad_half $pad_half
    lassign [dict get $ports vss] - vx1 vy1 vx2 vy2
    paint_box locali $vx1 $vy1 $vx2 $vy2
    port_label vss 3 locali $vx1 $vy1 $vx2 $vy2
    drc_report varactor_unit
    save_cell varactor_unit mag/varactor.tcl
}

# Save from inside the output folder, build/mag unless MAG_OUT names another, so that the cells keep their names
set source [file normalize [file dirname [info script]]]
set output [file join [file dirname $source] build mag]
if {[info exists env(MAG_OUT)]} {
    set output [file normalize $env(MAG_OUT)]
}
file mkdir $output
cd $output
units internal
snap internal
drc off
foreach {cell device} $varactors {
    varactor_draw $cell $device $varactor_parameters
}
varactor_unit_draw $unit_parameters
quit -noprompt
