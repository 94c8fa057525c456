# Draw driver

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] driver_resistors.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib ragbias wiring.tcl]
package require json

# Sizes, um
set band_parameters [dict create \
    short 1 \
    pitch 0.80 \
    stub 0.23 \
    track 0.32 \
    node_reach 0.50 \
    gate_reach 0.35 \
    row_gap 0.30]

# Bands of the pass device and the ground switch, whose tracks carry the ON current
set power_band_parameters [dict create \
    short 1 \
    pitch 2.50 \
    stub 0.23 \
    track 2.00 \
    node_reach 1.40 \
    gate_reach 1.30 \
    row_gap 0.50]

set ring_parameters [dict create \
    ring 0.41 \
    ring_contact 0.12 \
    inner_space 0.60 \
    well_enclosure 0.40]

set driver_parameters [dict create \
    finger 10.0 \
    power_finger 20.0 \
    power_width 100.0 \
    row_length 60.0 \
    power_row_length 22.0 \
    nmos_gap 1.40 \
    pmos_gap 0.80 \
    group_gap 3.00 \
    channel_margin 1.50 \
    spine_space 1.00 \
    quiet_space 3.00 \
    signal 0.50 \
    power 3.00 \
    ground 6.00 \
    passive_gap 3.00 \
    port_reach 1.00 \
    mim_surround 0.20 \
    mim_contact_surround 0.20 \
    mim_island 1.60 \
    mim_tab_gap 3.20 \
    mim_tab 3.80 \
    mim_port 2.20]

# Nets that carry the ON current, the ground path among them, and the driver's ports in the order of its schematic
set power_nets {vdd vss sa anode cathode}
set ground_nets {vss cathode}

# Spines after the ground path's, left to right. The hold node sr and the reference's nbias run
# between quiet spines with extra space, because a kick on either moves the ON current for tens of ns.
set lead_nets {anode sa vdd sr nbias}
set quiet_nets {sr nbias}
set port_nets {vdd vss on nbias anode cathode}

# Read the driver record
proc driver_record {path} {
    if {![file isfile $path]} {
        error "driver: no record $path, which `make driver` writes"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set record [json::json2dict $text]
    foreach key {devices sense_units reference_units unit_length_um} {
        if {![dict exists $record $key]} {
            error "driver: the record $path holds no $key"
        }
    }
    return $record
}

# Find the one device of a model family in the record
proc record_device {devices pattern} {
    set found {}
    foreach device $devices {
        if {[dict exists $device model] && [string match $pattern [dict get $device model]]} {
            lappend found $device
        }
    }
    return $found
}

# Merge parallel MOS devices of the record into one width each
proc merged_mos {devices} {
    set merged [dict create]
    foreach device [record_device $devices *fet_*] {
        set model [dict get $device model]
        if {![regexp {_(n|p)fet_g5v0d10v5$} $model -> type]} {
            error "driver: [dict get $device name] is a $model, and only g5v0d10v5 devices are drawn"
        }
        lassign [dict get $device nets] drain gate source bulk
        set length [dict get $device l]
        set part [expr {[dict exists $device part] ? [dict get $device part] : "driver"}]
        set key [list $type [lsort [list $drain $source]] $gate $bulk $length $part]
        if {[dict exists $merged $key]} {
            dict set merged $key w [expr {[dict get $merged $key w] + [dict get $device w]}]
        } else {
            dict set merged $key [dict create type $type d $drain g $gate s $source b $bulk l $length w [dict get $device w] part $part]
        }
    }
    return [dict values $merged]
}

# Split a device into fingers of at most the given width, in strips of a row's length
proc device_strips {device mos finger row_length} {
    dict with device {}
    set count [expr {int(ceil($w / $finger - 1e-9))}]
    set each [expr {round(double($w) / $count * 100) / 100.0}]
    if {abs($each * $count - $w) > 0.005 * $w} {
        error "driver: $count fingers of $each um do not make $w um"
    }
    set pitch [expr {[dict get $mos contact] + 2 * [dict get $mos contact_gate] + $l}]
    set most [expr {max(1, int($row_length / $pitch))}]
    set strips {}
    while {$count > 0} {
        set fingers [expr {min($count, $most)}]
        set nodes [list $s]
        set gates {}
        for {set index 0} {$index < $fingers} {incr index} {
            lappend gates $g
            lappend nodes [expr {$index % 2 ? $s : $d}]
        }
        lappend strips [list $each $l $nodes $gates]
        incr count -$fingers
    }
    return $strips
}

# Pack strips into rows no longer than the given length
proc pack_rows {strips mos row_length gap} {
    set rows {}
    set row {}
    set length 0
    foreach strip $strips {
        lassign $strip width l nodes gates
        set size [expr {[llength $gates] * ([dict get $mos contact] + 2 * [dict get $mos contact_gate] + $l) + [dict get $mos contact]}]
        if {[llength $row] > 0 && $length + $gap + $size > $row_length} {
            lappend rows $row
            set row {}
            set length 0
        }
        if {[llength $row] > 0} {
            set length [expr {$length + $gap}]
        }
        lappend row $strip
        set length [expr {$length + $size}]
    }
    if {[llength $row] > 0} {
        lappend rows $row
    }
    return $rows
}

# Sort the MOS devices into groups of one well and one band size
proc mos_groups {devices parameters} {
    dict with parameters {}
    set groups [dict create]
    foreach device [merged_mos $devices] {
        dict with device {}
        set channel [list $d $s]
        if {$type eq "p" && $b ne "vdd"} {
            set group drv_pass
        } elseif {$type eq "n" && $w >= $power_width && ("anode" in $channel || "cathode" in $channel)} {
            set group drv_ground
        } elseif {$part ne "driver"} {
            set group drv_gates_${type}mos
        } else {
            set group drv_${type}mos
        }
        dict lappend groups $group $device
    }
    return $groups
}

# Paint a via between two metals over a box, as a cut array where the box is wide enough
proc via_box {lower upper x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    set low [lsearch $metals $lower]
    set high [lsearch $metals $upper]
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    for {set level $low} {$level < $high} {incr level} {
        if {min($x2 - $x1, $y2 - $y1) >= 1.0} {
            paint_box [lindex $metals $level] $x1 $y1 $x2 $y2
            paint_box [lindex $metals [expr {$level + 1}]] $x1 $y1 $x2 $y2
            paint_box [lindex $cuts $level] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
        } else {
            [lindex {via1_at via2_at via3_at} $level] $x $y
        }
    }
}

# Read the port labels of a saved cell as boxes in um
proc cell_port_boxes {cell} {
    global cell_folders
    set path $cell.mag
    foreach folder $cell_folders {
        if {![file exists $path]} {
            set path [file join $folder $cell.mag]
        }
    }
    return [label_boxes $path]
}

# Read the port order of a cell's subcircuit from its netlist
proc subcircuit_ports {cell} {
    global root
    set path [file join $root build netlist $cell.spice]
    if {![file isfile $path]} {
        error "driver: no netlist $path for the ports of $cell"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
        error "driver: $path holds no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Rename a placed cell's ports to the nets of its instance
proc renamed_ports {ports names nets} {
    if {[llength $names] != [llength $nets]} {
        error "driver: ports $names do not match nets $nets"
    }
    set renamed [dict create]
    foreach name $names net $nets {
        if {![dict exists $ports $name]} {
            error "driver: the layout has no port $name"
        }
        dict set renamed $net [dict get $ports $name]
    }
    return $renamed
}

# Estimate the ground path's wiring from the cathode and vss ports to the ground switch, and write it down
proc ground_wiring {placed spine_x spine_width top mos band} {
    global env ground_nets
    set tech_file [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set metal1 [ragbias::wiring::tech_value $tech_file resist (allm1)/metal1]
    set metal2 [ragbias::wiring::tech_value $tech_file resist (allm2)/metal2]
    set metal3 [ragbias::wiring::tech_value $tech_file resist (allm3)/metal3]
    set licon [ragbias::wiring::tech_value $tech_file contact mvndc,mvnsc,mvndic]
    set mcon [ragbias::wiring::tech_value $tech_file contact mcon]
    set via1 [ragbias::wiring::tech_value $tech_file contact m2c]
    set via2 [ragbias::wiring::tech_value $tech_file contact m3c]
    lassign [ragbias::wiring::tech_grid $tech_file VIA2] border size spacing
    set licon_grid [ragbias::wiring::tech_grid $tech_file CONT]
    set mcon_grid [ragbias::wiring::tech_grid $tech_file MCON]
    set via1_grid [ragbias::wiring::tech_grid $tech_file VIA1]
    dict with mos {}
    set column_width [expr {$contact + 2 * $m1_enclosure}]
    set lines [list "# Ground-path wiring of the driver, calculated from the kit's sheet and via resistances in" \
        "# $tech_file; written by mag/driver.tcl"]
    foreach entry $placed {
        lassign $entry group x0 y0 group_size tracks track rows
        if {$group ne "drv_ground"} {
            continue
        }
        set width [lindex $group_size 0]
        foreach net $ground_nets {
            set at [dict get $spine_x $net]
            set spine [dict get $spine_width $net]

            # Take each row's contact columns in parallel: contacts, the column's metal1, its stub and via1
            set columns {}
            foreach row $rows {
                set count 0
                set finger 0
                foreach strip $row {
                    lassign $strip finger length nodes gates
                    incr count [llength [lsearch -all -exact $nodes $net]]
                }
                set reach [expr {[dict get $band node_reach] + [lsearch -exact [row_nets $row down] $net] * [dict get $band pitch]}]
                set span [expr {$finger - 2 * $diff_end}]
                set column [expr {$licon / [ragbias::wiring::cuts {*}$licon_grid $span] + \
                    $mcon / [ragbias::wiring::cuts {*}$mcon_grid $span] + \
                    [ragbias::wiring::collector $metal1 $finger $column_width] + \
                    [ragbias::wiring::strip $metal1 $reach [dict get $band stub]] + \
                    $via1 / [ragbias::wiring::cuts {*}$via1_grid 0.26]}]
                lappend columns [expr {$column / $count}]
            }

            # Collect each row along its track, then carry it to the spine through a via2 array
            set taps {}
            foreach entry $tracks {
                lassign $entry name y left
                if {$name ne $net} {
                    continue
                }
                set cuts [expr {[ragbias::wiring::cuts $border $size $spacing [expr {$spine - 0.3}]] * \
                    [ragbias::wiring::cuts $border $size $spacing [expr {$track - 0.3}]]}]
                set branch [expr {[lindex $columns [expr {[llength $taps] / 2}]] + \
                    [ragbias::wiring::collector $metal2 [expr {$width - $left}] $track] + \
                    [ragbias::wiring::strip $metal2 [expr {$at - $x0 - $width}] $track] + $via2 / $cuts}]
                lappend taps [expr {$top - $y0 - $y}] $branch
            }
            set ohm [ragbias::wiring::ladder $metal3 $spine $taps]
            puts "driver: ground path wiring of $net, [expr {[llength $taps] / 2}] rows, [format %.3f $ohm] ohm"
            lappend lines "${net}_ohm = [format %.4f $ohm]"
        }
    }
    if {[llength $lines] != 2 + [llength $ground_nets]} {
        error "driver: no ground switch to estimate the ground path of"
    }
    set handle [open driver.rgnd w]
    puts $handle [join $lines \n]
    close $handle
}

# Assemble the driver
proc driver_draw {record parameters mos band power_band ring power_nets port_nets} {
    global spine_x ground_nets lead_nets quiet_nets env
    set devices [dict get $record devices]
    set generator mag/driver.tcl
    dict with parameters {}

    # Draw the MOS groups, the power ones last so that they sit next to the ports
    set groups [mos_groups $devices $parameters]
    set column {}
    foreach group {drv_gates_pmos drv_gates_nmos drv_pmos drv_nmos drv_pass drv_ground} {
        if {![dict exists $groups $group]} {
            continue
        }
        set members [dict get $groups $group]
        set type [dict get [lindex $members 0] type]
        set heavy [expr {$group in {drv_ground drv_pass}}]
        set strips {}
        foreach device $members {
            lappend strips {*}[device_strips $device $mos [expr {$heavy ? $power_finger : $finger}] \
                [expr {$heavy ? $power_row_length : $row_length}]]
        }
        set gap [expr {$type eq "p" ? $pmos_gap : $nmos_gap}]
        set rows [pack_rows $strips $mos [expr {$heavy ? $power_row_length : $row_length}] $gap]
        set ring_net [expr {$type eq "n" ? "vss" : [dict get [lindex $members 0] b]}]
        lassign [mos_group_draw $group $type $rows $ring_net $gap 0 {} $mos \
            [expr {$heavy ? $power_band : $band}] $ring $generator] size tracks
        lappend column [list $group $size $tracks [dict get [expr {$heavy ? $power_band : $band}] track] $rows]
    }

    # Draw the resistors and the two MIMs
    set resistor_sizes [dict create sense_units [dict get $record sense_units] reference_units [dict get $record reference_units] \
        unit_length [dict get $record unit_length_um] resistor_width 1.41]
    set isolator [lindex [record_device $devices *res_xhigh_po*] 0]
    if {$isolator ne ""} {
        dict set resistor_sizes isolation_length [dict get $isolator l]
        dict set resistor_sizes isolation_width [dict get $isolator w]
    }
    set resistor_cells [driver_resistors_draw $resistor_sizes $generator]
    set caps {}
    foreach device [record_device $devices *cap_mim*] {
        lassign [dict get $device nets] top bottom
        set cell drv_cap_$top
        mim_cell_draw $cell [dict get $device w] $top $bottom $parameters $generator
        lappend caps $cell
    }

    # Keep the hold capacitor of sr beside the resistors and the copy into them
    set hold [lsearch -inline -all -exact $caps drv_cap_sr]
    set isolation [expr {[dict exists $resistor_cells drv_isolation] ? "drv_isolation" : ""}]
    set passives [concat drv_resistors $hold mirror_copy $isolation mirror_array [lsearch -inline -all -not -exact $caps drv_cap_sr]]
    fresh_cell driver

    # Stack the MOS groups on the left, their right edges in line so that their tracks reach the channel
    set width 0
    foreach entry $column {
        set width [expr {max($width, [lindex $entry 1 0])}]
    }
    set y 0
    set placed {}
    foreach entry $column {
        lassign $entry group size tracks track rows
        set x [on_grid [expr {$width - [lindex $size 0]}]]
        place_cell $group X$group $x $y
        lappend placed [list $group $x $y $size $tracks $track $rows]
        set y [expr {$y + [lindex $size 1] + $group_gap}]
    }
    set column_top [expr {$y - $group_gap}]

    # Read the passive ports and collect every net of the channel
    set nets {}
    foreach entry $placed {
        foreach track [lindex $entry 4] {
            lappend nets [lindex $track 0]
        }
    }
    set passive_ports [dict create]
    foreach cell $passives {
        set ports [cell_port_boxes $cell]
        foreach instance $devices {
            if {[dict exists $instance cell] && [dict get $instance cell] eq $cell} {
                set ports [renamed_ports $ports [subcircuit_ports $cell] [dict get $instance nets]]
            }
        }
        if {$cell eq "drv_isolation"} {
            set ports [renamed_ports $ports {a b vss} [dict get $isolator nets]]
        }
        dict set passive_ports $cell $ports
        lappend nets {*}[dict keys $ports]
    }
    set nets [lsort -unique $nets]

    # Set out one metal3 spine a net, the ground path's nearest the groups and widest, then the power nets
    set spine_x [dict create]
    set spine_width [dict create]
    set x [expr {$width + $channel_margin}]
    set lead [lmap net [concat $ground_nets $lead_nets] {expr {$net in $nets ? $net : [continue]}}]
    set others [lmap net $nets {expr {$net in $lead ? [continue] : $net}}]
    foreach net [concat $lead [lmap net $others {expr {$net in $power_nets ? $net : [continue]}}] \
            [lmap net $others {expr {$net in $power_nets ? [continue] : $net}}]] {
        set size [expr {$net in $ground_nets ? $ground : $net in $power_nets ? $power : $signal}]
        set space [expr {$net in $quiet_nets ? $quiet_space : $spine_space}]
        if {$net in $quiet_nets} {
            set x [expr {$x - $spine_space + $quiet_space}]
        }
        dict set spine_x $net [expr {$x + $size / 2}]
        dict set spine_width $net $size
        set x [expr {$x + $size + $space}]
    }
    set passive_x [expr {$x - $spine_space + $passive_gap}]
    puts "driver: [dict size $spine_x] spines from x [format %.3f [expr {$width + $channel_margin}]] to [format %.3f [expr {$x - $spine_space}]] um"
    set spine_ys [dict create]

    # Run the group tracks to their spines on metal2
    foreach entry $placed {
        lassign $entry group x0 y0 size tracks track
        foreach entry $tracks {
            lassign $entry net y left
            set y [expr {$y0 + $y}]
            set left [expr {$x0 + $left}]
            set at [dict get $spine_x $net]
            set half [expr {[dict get $spine_width $net] / 2}]
            wire metal2 $track $left $y $at $y
            via_box metal2 metal3 [expr {$at - $half}] [expr {$y - $track / 2}] [expr {$at + $half}] [expr {$y + $track / 2}]
            dict lappend spine_ys $net $y
        }
    }

    # Stack the passives on the right and run their ports to the spines on metal4
    set y 0
    foreach cell $passives {
        lassign [place_cell $cell X$cell 0 0] cx1 cy1 cx2 cy2
        select cell X$cell
        delete
        select clear
        set origin_x [expr {$passive_x - $cx1}]
        set origin_y [expr {$y - $cy1}]
        place_cell $cell X$cell $origin_x $origin_y
        dict for {net port} [dict get $passive_ports $cell] {
            lassign $port layer px1 py1 px2 py2
            set px1 [expr {$px1 + $origin_x}]
            set px2 [expr {$px2 + $origin_x}]
            set py1 [expr {$py1 + $origin_y}]
            set py2 [expr {$py2 + $origin_y}]
            set at [dict get $spine_x $net]
            set size [expr {$net in $power_nets ? max($signal, min($power, $py2 - $py1)) : $signal}]
            set centre_x [expr {($px1 + $px2) / 2}]
            set centre_y [expr {($py1 + $py2) / 2}]
            set half [expr {$size / 2}]

            # Drop a port on the left edge to metal4 in the gap, clear of any via of the cell
            if {$layer eq "metal3" && abs($px1 - $passive_x) < 0.01} {
                set centre_x [expr {$passive_x - $passive_gap / 2}]
                paint_box metal3 [expr {$centre_x - 0.6}] $py1 [expr {$px1 + 0.1}] $py2
                via_box metal3 metal4 [expr {$centre_x - 0.6}] [expr {$centre_y - $half}] [expr {$centre_x + 0.6}] [expr {$centre_y + $half}]
            } elseif {$layer eq "metal3"} {
                via_box metal3 metal4 $px1 [expr {$centre_y - $half}] $px2 [expr {$centre_y + $half}]
            } else {
                via_box $layer metal4 [expr {$centre_x - 0.16}] [expr {$centre_y - 0.16}] [expr {$centre_x + 0.16}] [expr {$centre_y + 0.16}]
            }
            wire metal4 $size $centre_x $centre_y $at $centre_y
            set spine_half [expr {[dict get $spine_width $net] / 2}]
            via_box metal3 metal4 [expr {$at - $spine_half}] [expr {$centre_y - $half}] [expr {$at + $spine_half}] [expr {$centre_y + $half}]
            dict lappend spine_ys $net $centre_y
        }
        set y [expr {$y + $cy2 - $cy1 + $passive_gap}]
    }

    # Run the spines and bring the ports out at the top edge
    set top [expr {max($column_top, $y - $passive_gap) + $port_reach}]
    set index 1
    dict for {net x} $spine_x {
        set ys [dict get $spine_ys $net]
        set size [dict get $spine_width $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [expr {$net in $port_nets ? $top : [tcl::mathfunc::max {*}$ys]}]
        wire metal3 $size $x $low $x $high
    }
    foreach net $port_nets {
        set x [dict get $spine_x $net]
        set half [expr {[dict get $spine_width $net] / 2}]
        paint_box metal3 [expr {$x - $half}] [expr {$top - 1.0}] [expr {$x + $half}] [expr {$top + $half}]
        port_label $net $index metal3 [expr {$x - $half}] [expr {$top - 1.0}] [expr {$x + $half}] [expr {$top + $half}]
        incr index
    }
    ground_wiring $placed $spine_x $spine_width $top $mos $power_band

    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "driver: cell [format {%.3f x %.3f} [expr {$x2 - $x1}] [expr {$y2 - $y1}]] um"
    units internal
    drc_report driver
    save_cell driver $generator
}

# Save from inside the output folder, build/mag unless MAG_OUT names another, so that the cells keep their names
set source [file normalize [file dirname [info script]]]
set root [file dirname $source]
set output [file join $root build mag]
if {[info exists env(MAG_OUT)]} {
    set output [file normalize $env(MAG_OUT)]
}
set record_path [file join $root build records driver.json]
if {[info exists env(DRIVER_RECORD)]} {
    set record_path [file normalize $env(DRIVER_RECORD)]
}
set record [driver_record $record_path]
file mkdir $output
cd $output
set cell_folders [list $source [file join $root build mag]]
foreach folder $cell_folders {
    addpath $folder
}
units internal
snap internal
drc off
driver_draw $record $driver_parameters $mos_parameters $band_parameters $power_band_parameters $ring_parameters $power_nets $port_nets
quit -noprompt
