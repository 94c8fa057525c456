# ragbias diode unit
namespace eval ragbias::unit {
    # Drawing rules of the unit, um
    variable rules {
        contact 0.17
        contact_space 0.17
        island_enclosure 0.065
        mcon 0.17
        mcon_space 0.19
        ring_gap 0.27
        ring_width 0.41
        ring_contact_offset 0.12
        label_mcons 1
    }

    # Layers of each device the unit can be drawn for
    variable devices {
        sky130_fd_pr__diode_pd2nw_05v5 {
            island pdiff well nwell island_contact licon_p ring_contact licon_n anode island
        }
        sky130_fd_pr__diode_pw2nd_05v5 {
            island ndiff well pwell island_contact licon_n ring_contact licon_p anode ring
        }
    }

    # Variants of the kit's diodes: the unit whose access network they share and the layer they add,
    # or the layer that keeps them off the unit's network
    variable variants {
        sky130_fd_pr__diode_pd2nw_05v5_lvt {
            unit sky130_fd_pr__diode_pd2nw_05v5 adds {the low-Vt implant (LVTN)}
        }
        sky130_fd_pr__diode_pd2nw_05v5_hvt {
            unit sky130_fd_pr__diode_pd2nw_05v5 adds {the high-Vt implant (HVTP)}
        }
        sky130_fd_pr__diode_pw2nd_05v5_lvt {
            unit sky130_fd_pr__diode_pw2nd_05v5 adds {the low-Vt implant (LVTN)}
        }
        sky130_fd_pr__diode_pw2nd_05v5_nvt {
            unit sky130_fd_pr__diode_pw2nd_05v5 differs {its diffusion is native thick-oxide n+ diffusion (Magic's nndiode, under HVI), not the unit's thin-oxide n+ diffusion}
        }
        sky130_fd_pr__diode_pd2nw_11v0 {
            unit sky130_fd_pr__diode_pd2nw_05v5 differs {its diffusion is thick-oxide p+ diffusion (Magic's mvpdiode, under HVI), not the unit's thin-oxide p+ diffusion}
        }
        sky130_fd_pr__diode_pw2nd_11v0 {
            unit sky130_fd_pr__diode_pw2nd_05v5 differs {its diffusion is thick-oxide n+ diffusion (Magic's mvndiode, under HVI), not the unit's thin-oxide n+ diffusion}
        }
    }

    # Target mesh pitch, um
    variable pitch 0.04
}

# Read a unit size such as 0.64x0.64
proc ragbias::unit::size {command text} {
    if {![regexp {^([0-9]*\.?[0-9]+)x([0-9]*\.?[0-9]+)$} $text -> width length]
            || $width <= 0 || $length <= 0} {
        ragbias::fail "$command: -unit must be WxL in um, such as 0.64x0.64, not '$text'"
    }
    return [list [expr {double($width)}] [expr {double($length)}]]
}

# Name a unit size for files
proc ragbias::unit::tag {width length} {
    return [format %gx%g $width $length]
}

proc ragbias::unit::device_layers {device} {
    variable devices
    return [dict get $devices [family $device]]
}

# Unit whose access network a device shares
proc ragbias::unit::family {device} {
    variable devices
    variable variants
    if {[dict exists $devices $device]} {
        return $device
    }
    if {![dict exists $variants $device]} {
        set known [lsort [concat [dict keys $devices] [dict keys $variants]]]
        ragbias::fail "no access network is known for $device (known: [join $known {, }])"
    }
    set variant [dict get $variants $device]
    if {[dict exists $variant differs]} {
        ragbias::fail "$device does not share the layers of [dict get $variant unit]: [dict get $variant differs], so no access network is known for it"
    }
    return [dict get $variant unit]
}

# Line that says how a device comes by its access network, or nothing for a unit's own device
proc ragbias::unit::shared {device} {
    variable variants
    set unit [family $device]
    if {$unit eq $device} {
        return ""
    }
    return "$device shares the diffusion, well and contacts of $unit and adds [dict get $variants $device adds], so it takes that unit's access network"
}

# Devices that diode extract can take
proc ragbias::unit::supported {} {
    variable devices
    variable variants
    set result [dict keys $devices]
    dict for {device variant} $variants {
        if {![dict exists $variant differs]} {
            lappend result $device
        }
    }
    return $result
}

# Count contact cuts in a run of the given length
proc ragbias::unit::cuts {length size space} {
    return [expr {max(0, int(floor(($length + $space) / ($size + $space) + 1e-9)))}]
}

# Lay out the unit after the drawing rules
proc ragbias::unit::geometry {width length} {
    variable rules
    dict with rules {}

    # Island contacts, centred in a grid
    set columns [cuts [expr {$width - 2 * $island_enclosure}] $contact $contact_space]
    set rows [cuts [expr {$length - 2 * $island_enclosure}] $contact $contact_space]
    if {$columns < 1 || $rows < 1} {
        ragbias::fail "a $width x $length um island holds no contact"
    }
    set contacts {}
    set span_x [expr {$columns * $contact + ($columns - 1) * $contact_space}]
    set span_y [expr {$rows * $contact + ($rows - 1) * $contact_space}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x1 [expr {($width - $span_x) / 2 + $column * ($contact + $contact_space)}]
            set y1 [expr {($length - $span_y) / 2 + $row * ($contact + $contact_space)}]
            lappend contacts [list $x1 $y1 [expr {$x1 + $contact}] [expr {$y1 + $contact}]]
        }
    }
    set island_mcons [expr {[cuts $width $mcon $mcon_space] * [cuts $length $mcon $mcon_space]}]

    # Ring contacts: full runs on two sides, shortened runs between them
    set inner [expr {$ring_gap + $ring_contact_offset}]
    set outer [expr {$inner + $contact}]
    set ring_contacts [expr {2 * [cuts [expr {$width + 2 * $outer}] $contact $contact_space]
        + 2 * [cuts [expr {$length + 2 * $inner - 2 * $contact_space}] $contact $contact_space]}]
    set ring_mcons [expr {2 * [cuts [expr {$width + 2 * $outer}] $mcon $mcon_space]
        + 2 * [cuts [expr {$length + 2 * $inner - 2 * $mcon_space}] $mcon $mcon_space] - $label_mcons}]

    return [dict create width $width length $length area [expr {$width * $length}] \
        perimeter [expr {2 * ($width + $length)}] gap $ring_gap contacts $contacts \
        island_contacts [llength $contacts] island_mcons $island_mcons \
        ring_contacts $ring_contacts ring_mcons $ring_mcons]
}

# Split a length into cells near the pitch
proc ragbias::unit::cells {length minimum} {
    variable pitch
    set count [expr {max($minimum, int(round($length / $pitch)))}]
    return [lrepeat $count [expr {$length / $count}]]
}

# Overlap of two intervals
proc ragbias::unit::overlap {a1 a2 b1 b2} {
    return [expr {max(0.0, min($a2, $b2) - max($a1, $b1))}]
}

# Resistors between neighbouring cells of a sheet, nodes named TAG_i_j
proc ragbias::unit::sheet {tag sizes_x sizes_y sheet} {
    set lines {}
    set columns [llength $sizes_x]
    set rows [llength $sizes_y]
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set dx [lindex $sizes_x $i]
            set dy [lindex $sizes_y $j]
            if {$i + 1 < $columns} {
                set pitch [expr {($dx + [lindex $sizes_x $i+1]) / 2}]
                lappend lines [format "R%s_x_%d_%d %s_%d_%d %s_%d_%d %.6g" $tag $i $j $tag $i $j $tag [expr {$i + 1}] $j [expr {$sheet * $pitch / $dy}]]
            }
            if {$j + 1 < $rows} {
                set pitch [expr {($dy + [lindex $sizes_y $j+1]) / 2}]
                lappend lines [format "R%s_y_%d_%d %s_%d_%d %s_%d_%d %.6g" $tag $i $j $tag $i $j $tag $i [expr {$j + 1}] [expr {$sheet * $pitch / $dx}]]
            }
        }
    }
    return $lines
}

# Access network and junction of one unit as a subcircuit
proc ragbias::unit::network {device geometry sheets name {instance ""} {model ""}} {
    set layers [device_layers $device]
    if {$model eq ""} {
        set model $device
    }
    dict with geometry {}
    set island_sheet [dict get $sheets [dict get $layers island]]
    set well_sheet [dict get $sheets [dict get $layers well]]
    set island_contact [dict get $sheets [dict get $layers island_contact]]
    set ring_contact [dict get $sheets [dict get $layers ring_contact]]
    set mcon [dict get $sheets mcon]

    # Grid: gap cells, island cells, gap cells
    set island_x [cells $width 4]
    set island_y [cells $length 4]
    set gap_cells [cells $gap 2]
    set edge [llength $gap_cells]
    set grid_x [concat $gap_cells $island_x $gap_cells]
    set grid_y [concat $gap_cells $island_y $gap_cells]
    set columns [llength $grid_x]
    set rows [llength $grid_y]

    set lines [list ".subckt $name anode cathode"]
    set count 0

    # Well sheet, drained at the ring's inner edge
    lappend lines {*}[sheet w $grid_x $grid_y $well_sheet]
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set dx [lindex $grid_x $i]
            set dy [lindex $grid_y $j]
            if {$i == 0 || $i == $columns - 1} {
                lappend lines [format "Rring%d w_%d_%d ring %.6g" [incr count] $i $j [expr {$well_sheet * $dx / 2 / $dy}]]
            }
            if {$j == 0 || $j == $rows - 1} {
                lappend lines [format "Rring%d w_%d_%d ring %.6g" [incr count] $i $j [expr {$well_sheet * $dy / 2 / $dx}]]
            }
        }
    }

    # Island sheet and its junction to the well below
    lappend lines {*}[sheet i $island_x $island_y $island_sheet]
    set island_columns [llength $island_x]
    set island_rows [llength $island_y]
    for {set j 0} {$j < $island_rows} {incr j} {
        for {set i 0} {$i < $island_columns} {incr i} {
            set dx [lindex $island_x $i]
            set dy [lindex $island_y $j]
            set perimeter 0.0
            if {$i == 0} { set perimeter [expr {$perimeter + $dy}] }
            if {$i == $island_columns - 1} { set perimeter [expr {$perimeter + $dy}] }
            if {$j == 0} { set perimeter [expr {$perimeter + $dx}] }
            if {$j == $island_rows - 1} { set perimeter [expr {$perimeter + $dx}] }
            set top i_${i}_$j
            set bottom w_[expr {$i + $edge}]_[expr {$j + $edge}]
            if {[dict get $layers anode] eq "island"} {
                set terminals "$top $bottom"
            } else {
                set terminals "$bottom $top"
            }
            lappend lines [string trimright [format "Xd_%d_%d %s %s area=%.6g perim=%.6g %s" $i $j $terminals $model [expr {$dx * $dy}] $perimeter $instance]]
        }
    }

    # Island contacts share their conductance among the cells below
    set step_x [lindex $island_x 0]
    set step_y [lindex $island_y 0]
    foreach box $contacts {
        lassign $box x1 y1 x2 y2
        set contact_area [expr {($x2 - $x1) * ($y2 - $y1)}]
        for {set j 0} {$j < $island_rows} {incr j} {
            set covered_y [overlap $y1 $y2 [expr {$j * $step_y}] [expr {($j + 1) * $step_y}]]
            for {set i 0} {$i < $island_columns} {incr i} {
                set covered [expr {$covered_y * [overlap $x1 $x2 [expr {$i * $step_x}] [expr {($i + 1) * $step_x}]]}]
                if {$covered > 1e-6} {
                    lappend lines [format "Rc%d island_li i_%d_%d %.6g" [incr count] $i $j [expr {$island_contact * $contact_area / $covered}]]
                }
            }
        }
    }

    # Contacts and vias to the met1 ports
    set island_port [expr {[dict get $layers anode] eq "island" ? "anode" : "cathode"}]
    set ring_port [expr {$island_port eq "anode" ? "cathode" : "anode"}]
    lappend lines [format "Rm%d island_li %s %.6g" [incr count] $island_port [expr {$mcon / $island_mcons}]]
    lappend lines [format "Rc%d ring ring_li %.6g" [incr count] [expr {$ring_contact / $ring_contacts}]]
    lappend lines [format "Rm%d ring_li %s %.6g" [incr count] $ring_port [expr {$mcon / $ring_mcons}]]
    lappend lines ".ends $name"
    return [join $lines \n]
}
