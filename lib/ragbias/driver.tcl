# ragbias driver size
foreach part {card spice record} {
    source [file join $::ragbias::library $part.tcl]
}

namespace eval ragbias::driver {
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    variable resistor sky130_fd_pr__res_high_po
    variable isolator sky130_fd_pr__res_xhigh_po
    variable capacitor sky130_fd_pr__cap_mim_m3_1

    # Supply rating of the g5v0d10v5 devices and the low supply, as a share of -vdd
    variable rating 5.5
    variable supply_low 0.9

    # Corner and temperatures that set the sizes
    variable slow ss
    variable cold -40
    variable hot 125

    # Sense and reference resistors, one unit type
    variable resistor_width 1.41
    variable unit_current 0.2e-3
    variable vr_limits {0.3 0.75}
    variable resistor_margin 0.15

    # Pass device: least source-drain drop, lowest gate and current margin at the slow corner
    variable pass_length 0.5
    variable pass_finger 80
    variable pass_drop 0.6
    variable gate_floor 0.5
    variable pass_margin 1.2

    # OTA: input pair, current densities of loads and sinks, output mirror gain
    variable pair {10 1}
    variable load_length 1
    variable load_density 3.75e-6
    variable sink_length 2
    variable sink_density 7.5e-6
    variable mirror_gain 2
    variable slew_share 0.2
    variable tail_switch 20
    variable pole_ratio 1.0
    variable least_compensation 0.2e-12
    variable most_compensation 2e-12
    variable compensation_step 0.05e-12
    variable overshoot 0.05

    # Node B hold capacitor and the tail-bias isolation resistor
    variable hold_capacitance 1e-12
    variable isolation 1e6

    # Switches
    variable rgnd_share 0.8
    variable rgnd_limit 2.0
    variable ground_finger 100
    variable switch_length 0.5
    variable pullup_share 0.05
    variable least_width 2

    # Gate drivers: first inverter and stage fan-out
    variable inverter {2 5}
    variable fanout 4

    # Loads of the arm, after the dissertation's Cn and C1
    variable cathode_bypass 2e-12
    variable anode_coupling 1e-12
    variable port 50

    # Units of the reference's nbias device, and the tiled copy and tail
    variable input_units 2
    variable mirror_copy mirror_copy
    variable mirror_array mirror_array
}

# Array records of a device and corner
proc ragbias::driver::arrays {folder corner device cells} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *.json]] {
        set record [ragbias::record::load $path]
        if {![dict exists $record kind] || [dict get $record kind] ne "array"} {
            continue
        }
        ragbias::record::require $record $path {device unit corner cells rs_ohm cj0_f unit_record} "driver size"
        if {[dict get $record corner] ne $corner} {
            continue
        }
        if {$device ne "" && [dict get $record device] ne $device} {
            continue
        }
        if {$cells ne "" && [dict get $record cells] != $cells} {
            continue
        }
        lappend found $path
    }
    return $found
}

# Deck lines for the kit devices of the driver and the array
proc ragbias::driver::includes {kit device} {
    variable nfet
    variable pfet
    variable resistor
    variable isolator
    variable capacitor
    set lines {}
    foreach part [list $nfet $pfet $resistor $isolator $capacitor $device] {
        foreach line [ragbias::card::includes $kit $part] {
            if {$line ni $lines} {
                lappend lines $line
            }
        }
    }
    return $lines
}

# Characterisation deck of single devices at one corner and temperature
proc ragbias::driver::device_deck {includes temp vdd array sizes} {
    variable nfet
    variable pfet
    variable resistor
    variable isolator
    variable capacitor
    variable resistor_width
    variable pass_length
    variable switch_length
    variable pair
    variable load_length
    variable sink_length
    variable mirror_gain
    lassign $pair pair_width pair_length
    set ion [dict get $sizes ion]
    set lines [concat [list "* ragbias driver size: devices at $temp C"] $includes [list ".temp $temp" ".option klu"]]

    # Pass device of 10 um, its source fixed and its gate swept
    lappend lines "Vsource psource 0 [dict get $sizes source]" "Vgate pgate 0 0" "Vdrain pdrain 0 [dict get $sizes drain]"
    lappend lines "Xpass pdrain pgate psource psource $pfet w=10 l=$pass_length"
    lappend lines "Vsop opsource 0 [dict get $sizes source]" "Vdop opdrain 0 [dict get $sizes drain]"
    foreach drop {0 0.7 1.4} tag {0 1 2} {
        set level [expr {[dict get $sizes source] - $drop}]
        lappend lines "Vgop$tag opgate$tag 0 dc $level ac 1"
        lappend lines "Xpassop$tag opdrain opgate$tag opsource opsource $pfet w=10 l=$pass_length"

        # Copy with its drain driven, for the gate-drain capacitance
        lappend lines "Vggd$tag gdgate$tag 0 $level" "Vdgd$tag gddrain$tag 0 dc [dict get $sizes drain] ac 1"
        lappend lines "Xpassgd$tag gddrain$tag gdgate$tag opsource opsource $pfet w=10 l=$pass_length"
    }

    # Ground switch of 10 um at a small drop, gate at the low supply, and a copy swept in drain
    lappend lines "Vgnd gdrain 0 0.05" "Vgon ggate 0 [dict get $sizes low]"
    lappend lines "Xgnd gdrain ggate 0 0 $nfet w=10 l=$switch_length"
    lappend lines "Vswitch sdrain 0 0" "Xswitch sdrain ggate 0 0 $nfet w=10 l=$switch_length"

    # PMOS switch of 10 um fully on, at a small drop
    lappend lines "Vpu pudrain 0 [expr {[dict get $sizes low] - 0.05}]" "Vpus pusource 0 [dict get $sizes low]"
    lappend lines "Xpu pudrain 0 pusource pusource $pfet w=10 l=$switch_length"
    lappend lines "Vpud pusat 0 [expr {[dict get $sizes low] / 2}]"
    lappend lines "Xpusat pusat 0 pusource pusource $pfet w=10 l=$switch_length"

    # Array of kit units carrying the ON current
    lappend lines "Iarray 0 anode $ion"
    for {set index 0} {$index < [dict get $array cells]} {incr index} {
        lappend lines [format "Xd%d anode 0 %s area=%.6g perim=%.6g rs_int=0" $index [dict get $array device] [dict get $array area] [dict get $array perimeter]]
    }

    # Resistor units of two lengths and the isolation resistor
    lappend lines "Vr1 r1 0 1" "Xr1 r1 0 0 $resistor w=$resistor_width l=10"
    lappend lines "Vr2 r2 0 1" "Xr2 r2 0 0 $resistor w=$resistor_width l=20"
    lappend lines "Vx1 x1 0 1" "Xx1 x1 0 0 $isolator w=0.35 l=10"
    lappend lines "Vx2 x2 0 1" "Xx2 x2 0 0 $isolator w=0.35 l=20"

    # MIM capacitor of 10 x 10 um
    lappend lines "Vcap cap 0 dc 0 ac 1" "Xcap cap 0 $capacitor w=10 l=10"

    # OTA devices diode-connected at their currents, with copies at their drain voltages
    set half [dict get $sizes half]
    lappend lines "Ipair vdd npair $half" "Vdd vdd 0 $vdd"
    lappend lines "Xpair npair npair 0 0 $nfet w=$pair_width l=$pair_length"
    lappend lines "Iload pload 0 $half"
    lappend lines "Xload pload pload vdd vdd $pfet w=[dict get $sizes load_width] l=$load_length"
    lappend lines "Vout5 out5 0 dc [dict get $sizes gate] ac 1"
    lappend lines "Xout5 out5 pload vdd vdd $pfet w=[dict get $sizes load_width] l=$load_length"
    lappend lines "Isink vdd nsink $half"
    lappend lines "Xsink nsink nsink 0 0 $nfet w=[dict get $sizes sink_width] l=$sink_length"
    lappend lines "Vout8 out8 0 dc [dict get $sizes gate] ac 1"
    lappend lines "Xout8 out8 nsink 0 0 $nfet w=[dict get $sizes sink_width] l=$sink_length"

    # Load and sink at a hundredth of their current, for the gate levels where the mirrors start to conduct
    set trickle [expr {$half / 100}]
    lappend lines "Iloadthr lthr 0 $trickle" "Xloadthr lthr lthr vdd vdd $pfet w=[dict get $sizes load_width] l=$load_length"
    lappend lines "Isinkthr vdd sthr $trickle" "Xsinkthr sthr sthr 0 0 $nfet w=[dict get $sizes sink_width] l=$sink_length"

    # Gate copies of a load and a sink at their diode voltages, for their gate capacitance with overlaps
    lappend lines "Eload lbias 0 pload 0 1" "Vlgate lgate lbias dc 0 ac 1"
    lappend lines "Xlgate lbias lgate vdd vdd $pfet w=[dict get $sizes load_width] l=$load_length"
    lappend lines "Esink sbias 0 nsink 0 1" "Vsgate sgate sbias dc 0 ac 1"
    lappend lines "Xsgate sbias sgate 0 0 $nfet w=[dict get $sizes sink_width] l=$sink_length"

    # Sinking path as the OTA has it, from the load's gate through a mirror of its own
    lappend lines "Xpath6 path6 pload vdd vdd $pfet w=[dict get $sizes load_width] l=$load_length"
    lappend lines "Xpath7 path6 path6 0 0 $nfet w=[dict get $sizes sink_width] l=$sink_length"
    lappend lines "Vpath8 path8 0 [dict get $sizes gate]"
    lappend lines "Xpath8 path8 path6 0 0 $nfet w=[dict get $sizes sink_width] l=$sink_length"

    # Whole OTAs on the DC tail and on twice it, the Rref input at its level and the output held at
    # the gate's ON level or near vdd, for the currents that the output sources and sinks
    set reference [dict get $sizes source]
    lappend lines "Vota1 otaout1 0 [dict get $sizes gate]" "Vota2 otaout2 0 [expr {$vdd - 0.1}]" "Votaref otaref 0 $reference" "Votain otain 0 $reference"
    foreach tag {1 2 3 4} scale {1 2 1 2} level {1 1 2 2} {
        set node ota$tag
        lappend lines "Itail$tag ${node}t 0 [expr {2 * $scale * $half}]"
        lappend lines "XA1$tag ${node}d1 otain ${node}t 0 $nfet w=$pair_width l=$pair_length"
        lappend lines "XA2$tag ${node}d2 otaref ${node}t 0 $nfet w=$pair_width l=$pair_length"
        lappend lines "XA3$tag ${node}d1 ${node}d1 vdd vdd $pfet w=[dict get $sizes load_width] l=$load_length"
        lappend lines "XA4$tag ${node}d2 ${node}d2 vdd vdd $pfet w=[dict get $sizes load_width] l=$load_length"
        lappend lines "XA5$tag ${node}s ${node}d2 vdd vdd $pfet w=[expr {[dict get $sizes load_width] * $mirror_gain}] l=$load_length"
        lappend lines "Vsource$tag ${node}s otaout$level 0"
        lappend lines "XA6$tag ${node}d6 ${node}d1 vdd vdd $pfet w=[dict get $sizes load_width] l=$load_length"
        lappend lines "XA7$tag ${node}d6 ${node}d6 0 0 $nfet w=[dict get $sizes sink_width] l=$sink_length"
        lappend lines "XA8$tag ${node}k ${node}d6 0 0 $nfet w=[expr {[dict get $sizes sink_width] * $mirror_gain}] l=$sink_length"
        lappend lines "Vsink$tag otaout$level ${node}k 0"
    }

    # Copy of Iref into the reference resistor's node, from the reference's units
    lappend lines {*}[split [string trim [dict get $sizes unit]] \n]
    lappend lines "Iinput vdd ninput [dict get $sizes iref]"
    for {set index 1} {$index <= [dict get $sizes input_units]} {incr index} {
        lappend lines "Xinput$index ninput ninput 0 mirror_unit"
    }
    lappend lines "Vcopy ncopy 0 [dict get $sizes copy_drain]"
    for {set index 1} {$index <= [dict get $sizes copy_units]} {incr index} {
        lappend lines "Xcopy$index ncopy ninput 0 mirror_unit"
    }

    set probes {
        pair_gm   @m.xpair.msky130_fd_pr__nfet_g5v0d10v5[gm]
        load_gm   @m.xload.msky130_fd_pr__pfet_g5v0d10v5[gm]
        out5_gds  @m.xout5.msky130_fd_pr__pfet_g5v0d10v5[gds]
        sink_gm   @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[gm]
        out8_gds  @m.xout8.msky130_fd_pr__nfet_g5v0d10v5[gds]
        out5_id   @m.xout5.msky130_fd_pr__pfet_g5v0d10v5[id]
        path8_id  @m.xpath8.msky130_fd_pr__nfet_g5v0d10v5[id]
        copy_i    i(Vcopy)
        load_vsg  v(pload)
        load_vth  v(lthr)
        sink_vth  v(sthr)
        pair_vgs  v(npair)
        sink_vgs  v(nsink)
        gnd_id    @m.xgnd.msky130_fd_pr__nfet_g5v0d10v5[id]
        pu_id     @m.xpu.msky130_fd_pr__pfet_g5v0d10v5[id]
        pu_sat    @m.xpusat.msky130_fd_pr__pfet_g5v0d10v5[id]
        array_v   v(anode)
        r1_i      i(Vr1)
        r2_i      i(Vr2)
        x1_i      i(Vx1)
        x2_i      i(Vx2)
    }
    lappend lines ".save all [join [dict values $probes]]"
    lappend lines .control "set wr_singlescale" "option numdgt=12" op
    foreach {name probe} $probes {
        lappend lines "echo \"figure: $name \$&$probe\""
    }
    # Capacitances from the AC currents at 1 MHz, because the operating point's cgg and cdd
    # leave out the overlap and junction capacitances
    lappend lines "ac lin 1 1e6 1e6" "let capacitance = abs(i(Vcap)) / (2 * pi * 1e6)" "echo \"figure: cap_f \$&capacitance\""
    foreach {name source} {pass_c0 Vgop0 pass_c1 Vgop1 pass_c2 Vgop2 pass_cgd0 Vggd0 pass_cgd1 Vggd1 pass_cgd2 Vggd2
            pass_drain Vdgd2 out5_cap Vout5 out8_cap Vout8 load_cap Vlgate sink_cap Vsgate} {
        lappend lines "let $name = abs(imag(i($source))) / (2 * pi * 1e6)" "echo \"figure: $name \$&$name\""
    }
    lappend lines "dc Vgate 0 $vdd 0.01" "let current = -i(Vsource)" "wrdata pass.txt current"
    lappend lines "dc Vswitch 0 $vdd 0.01" "let switched = -i(Vswitch)" "wrdata switch.txt switched"
    lappend lines "dc Votain [expr {$reference - 1.5}] $vdd 0.01" "wrdata ota.txt i(Vsource1) i(Vsink1) i(Vsource2) i(Vsink2) i(Vsource3) i(Vsink3) i(Vsource4) i(Vsink4)"
    return [concat $lines [ragbias::spice::finish]]
}

# Read the echoed figures of a device run
proc ragbias::driver::echoed {command folder name} {
    set log [file join $folder $name.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures {}
    foreach {-> key value} [regexp -all -inline -line {^figure: (\w+) (\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            ragbias::fail "$command: ngspice gave '$value' for $key in $log"
        }
        dict set figures $key $value
    }
    return $figures
}

# Run the device deck and read its figures
proc ragbias::driver::devices {command folder kit device temp vdd array sizes} {
    set name devices
    set lines [device_deck [includes $kit $device] $temp $vdd $array $sizes]
    ragbias::spice::run $command $folder $name $lines {pass.txt switch.txt ota.txt}
    set figures [echoed $command $folder $name]
    foreach key {load_vsg load_vth sink_vth pair_vgs sink_vgs pair_gm load_gm out5_gds sink_gm out8_gds out5_id path8_id copy_i gnd_id pu_id pu_sat
            array_v r1_i r2_i x1_i x2_i cap_f pass_c0 pass_c1 pass_c2 pass_cgd0 pass_cgd1 pass_cgd2 pass_drain out5_cap out8_cap load_cap sink_cap} {
        if {![dict exists $figures $key]} {
            ragbias::fail "$command: the device run in $folder gave no $key"
        }
    }
    set rows [ragbias::spice::table $command [file join $folder pass.txt] 2]
    dict set figures pass_table [even_table [lmap row $rows {list [expr {[dict get $sizes source] - [lindex $row 0]}] [expr {[lindex $row 1] / 10.0}]}]]
    set rows [ragbias::spice::table $command [file join $folder switch.txt] 2]
    dict set figures switch_table [even_table [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 1] / 10.0}]}]]

    # OTA output currents against the input difference, a column for each tail and output level
    set rows [ragbias::spice::table $command [file join $folder ota.txt] 9]
    set columns {}
    foreach column {1 2 3 4 5 6 7 8} {
        lappend columns [lindex [even_table [lmap row $rows {list [expr {[lindex $row 0] - [dict get $sizes source]}] [lindex $row $column]}]] 2]
    }
    lassign [even_table [lmap row $rows {list [expr {[lindex $row 0] - [dict get $sizes source]}] 0}]] first spacing
    dict set figures ota_table [list $first $spacing {*}$columns]
    return $figures
}

# Value of an evenly swept table, such as the pass current per um at a gate-source drop,
# held at the table's ends
proc ragbias::driver::table_value {table x} {
    lassign $table first step values
    set position [expr {($x - $first) / $step}]
    if {$position <= 0} {
        return [lindex $values 0]
    }
    set index [expr {int($position)}]
    if {$index >= [llength $values] - 1} {
        return [lindex $values end]
    }
    set low [lindex $values $index]
    return [expr {$low + ([lindex $values [expr {$index + 1}]] - $low) * ($position - $index)}]
}

# Pass gate capacitance at a gate-source drop, between the drops of 0, 0.7 and 1.4 V
proc ragbias::driver::gate_capacitance {caps drop} {
    lassign $caps c0 c1 c2
    set drop [expr {min(1.4, max(0.0, $drop))}]
    if {$drop < 0.7} {
        return [expr {$c0 + ($c1 - $c0) * $drop / 0.7}]
    }
    return [expr {$c1 + ($c2 - $c1) * ($drop - 0.7) / 0.7}]
}

# Even table of current per um against gate-source drop
proc ragbias::driver::even_table {pairs} {
    set pairs [lsort -real -index 0 $pairs]
    set first [lindex $pairs 0 0]
    set step [expr {([lindex $pairs end 0] - $first) / ([llength $pairs] - 1)}]
    return [list $first $step [lmap pair $pairs {lindex $pair 1}]]
}

# Gate-source drop that carries a current per um
proc ragbias::driver::pass_drop {table current} {
    lassign $table first step values
    for {set index 1} {$index < [llength $values]} {incr index} {
        set low [lindex $values [expr {$index - 1}]]
        set high [lindex $values $index]
        if {$low <= $current && $current <= $high && $high > $low} {
            return [expr {$first + $step * ($index - 1 + ($current - $low) / ($high - $low))}]
        }
    }
    return ""
}

# Linear fit of resistance against length from two units
proc ragbias::driver::resistor_line {figures first second} {
    set r1 [expr {1.0 / [dict get $figures ${first}_i] * -1}]
    set r2 [expr {1.0 / [dict get $figures ${second}_i] * -1}]
    set slope [expr {($r2 - $r1) / 10.0}]
    return [list [expr {$r1 - 10.0 * $slope}] $slope]
}

# Driver netlist from the sizes
proc ragbias::driver::netlist {sizes command} {
    variable nfet
    variable pfet
    variable resistor
    variable isolator
    variable capacitor
    variable resistor_width
    variable pass_length
    variable switch_length
    variable pair
    variable load_length
    variable sink_length
    variable mirror_copy
    variable mirror_array
    lassign $pair pair_width pair_length
    set d $sizes
    set lines [list "* driver" "* Generated by: $command" "* Sizing rules are changed in the tool, never here."]

    # Gate drivers
    lappend lines ".subckt driver_gates on en gsw pd vdd vss"
    set index 0
    foreach {input output widths} [list on onb [dict get $d inverter] onb en [dict get $d enable] \
            onb g1 [lindex [dict get $d chain] 0] g1 g2 [lindex [dict get $d chain] 1] g2 gsw [lindex [dict get $d chain] 2] \
            g1 pd [dict get $d pulldown_gate]] {
        lassign $widths wn wp
        incr index
        lappend lines [format "XN%d %s %s vss vss %s w=%g l=%g" $index $output $input $nfet $wn $switch_length]
        lappend lines [format "XP%d %s %s vdd vdd %s w=%g l=%g" $index $output $input $pfet $wp $switch_length]
    }
    lappend lines ".ends driver_gates" ""

    lappend lines ".subckt driver vdd vss on nbias anode cathode"
    lappend lines "Xgates on en gsw pd vdd vss driver_gates"

    # Sense resistor, units in parallel
    for {set index 1} {$index <= [dict get $d sense_units]} {incr index} {
        lappend lines [format "XRs%d vdd sa vss %s w=%g l=%g" $index $resistor $resistor_width [dict get $d unit_length]]
    }

    # Reference resistor, units in series
    set count [dict get $d reference_units]
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? "vdd" : "rr[expr {$index - 1}]"}]
        set to [expr {$index == $count ? "sr" : "rr$index"}]
        lappend lines [format "XRr%d %s %s vss %s w=%g l=%g" $index $from $to $resistor $resistor_width [dict get $d unit_length]]
    }
    lappend lines [format "XCb sr vdd %s w=%g l=%g" $capacitor [dict get $d hold_side] [dict get $d hold_side]]

    # Copy of Iref into the reference resistor
    lappend lines "Xcopy sr nbias vss $mirror_copy"

    # OTA with its switched tail
    lappend lines [format "XRf nbias tb vss %s w=0.35 l=%g" $isolator [dict get $d isolation_length]]
    lappend lines "Xtail td tb vss $mirror_array"
    lappend lines [format "XT tail en td vss %s w=%g l=%g" $nfet [dict get $d tail_switch] $switch_length]
    lappend lines [format "XM1 d1 sa tail vss %s w=%g l=%g" $nfet $pair_width $pair_length]
    lappend lines [format "XM2 d2 sr tail vss %s w=%g l=%g" $nfet $pair_width $pair_length]
    lappend lines [format "XM3 d1 d1 vdd vdd %s w=%g l=%g" $pfet [dict get $d load_width] $load_length]
    lappend lines [format "XM4 d2 d2 vdd vdd %s w=%g l=%g" $pfet [dict get $d load_width] $load_length]
    lappend lines [format "XM5 pg d2 vdd vdd %s w=%g l=%g" $pfet [expr {[dict get $d load_width] * [dict get $d mirror_gain]}] $load_length]
    lappend lines [format "XM6 d6 d1 vdd vdd %s w=%g l=%g" $pfet [dict get $d load_width] $load_length]
    lappend lines [format "XM7 d6 d6 vss vss %s w=%g l=%g" $nfet [dict get $d sink_width] $sink_length]
    lappend lines [format "XM8 pg d6 vss vss %s w=%g l=%g" $nfet [expr {[dict get $d sink_width] * [dict get $d mirror_gain]}] $sink_length]
    lappend lines [format "XCc pg vdd %s w=%g l=%g" $capacitor [dict get $d compensation_side] [dict get $d compensation_side]]

    # Pass device in fingers, and its gate pull-up
    for {set index 1} {$index <= [dict get $d pass_fingers]} {incr index} {
        lappend lines [format "XPass%d anode pg sa sa %s w=%g l=%g" $index $pfet [dict get $d pass_finger] $pass_length]
    }
    lappend lines [format "XPu pg en vdd vdd %s w=%g l=%g" $pfet [dict get $d pullup_width] $switch_length]

    # Ground switch, cathode pull-up and anode pull-down
    for {set index 1} {$index <= [dict get $d ground_fingers]} {incr index} {
        lappend lines [format "XG%d cathode gsw vss vss %s w=%g l=%g" $index $nfet [dict get $d ground_finger] $switch_length]
    }
    lappend lines [format "XU cathode gsw vdd vdd %s w=%g l=%g" $pfet [dict get $d cathode_pullup] $switch_length]
    lappend lines [format "XD anode pd vss vss %s w=%g l=%g" $nfet [dict get $d anode_pulldown] $switch_length]
    lappend lines ".ends driver" ""
    return [join $lines \n]
}

# List the driver's devices for its layout, with the gate drivers' subcircuit opened in place
proc ragbias::driver::layout_devices {text} {
    set subcircuits [dict create]
    set current ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set subcircuits $current [dict create ports [lrange $words 2 end] lines {}]
            }
            .ends {
                set current ""
            }
            X* {
                if {$current ne ""} {
                    dict with subcircuits $current {
                        lappend lines $words
                    }
                }
            }
        }
    }
    if {![dict exists $subcircuits driver]} {
        ragbias::fail "driver size: the netlist holds no driver subcircuit to lay out"
    }
    set devices {}
    foreach words [dict get $subcircuits driver lines] {
        set name [lindex $words 0]
        set last [lindex $words end]
        if {[string match *=* $last]} {
            lappend devices [layout_device $name $words {} driver]
        } elseif {[dict exists $subcircuits $last]} {
            set map [dict create]
            foreach port [dict get $subcircuits $last ports] net [lrange $words 1 end-1] {
                dict set map $port $net
            }
            foreach inner [dict get $subcircuits $last lines] {
                lappend devices [layout_device [lindex $inner 0] $inner $map $last]
            }
        } else {
            lappend devices [json::write object name [json::write string $name] cell [json::write string $last] \
                nets [json::write array {*}[lmap net [lrange $words 1 end-1] {json::write string $net}]]]
        }
    }
    return [json::write array {*}$devices]
}

# Encode one device line of a part of the driver, its nets renamed through a subcircuit's port map
proc ragbias::driver::layout_device {name words map part} {
    set nets {}
    set parameters [dict create]
    set model ""
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set parameters $key $value
        } elseif {[string match sky130_* $word]} {
            set model $word
        } else {
            lappend nets [expr {[dict exists $map $word] ? [dict get $map $word] : $word}]
        }
    }
    if {$model eq "" || ![dict exists $parameters w] || ![dict exists $parameters l]} {
        ragbias::fail "driver size: cannot lay out '[join $words]', which names no kit model with w and l"
    }
    return [json::write object name [json::write string $name] part [json::write string $part] model [json::write string $model] \
        nets [json::write array {*}[lmap net $nets {json::write string $net}]] \
        w [ragbias::record::number [dict get $parameters w]] l [ragbias::record::number [dict get $parameters l]]]
}

# Two thick-oxide inverters from node source to on, as logic drives on in the tool's runs and the benches
proc ragbias::driver::on_drivers {} {
    variable nfet
    variable pfet
    variable switch_length
    return [list \
        [format "XNa inverted source 0 0 %s w=1 l=%g" $nfet $switch_length] \
        [format "XPa inverted source vdd vdd %s w=2.5 l=%g" $pfet $switch_length] \
        [format "XNb on inverted 0 0 %s w=2 l=%g" $nfet $switch_length] \
        [format "XPb on inverted vdd vdd %s w=5 l=%g" $pfet $switch_length]]
}

# Loads of the arm on its pins
proc ragbias::driver::arm_loads {} {
    variable cathode_bypass
    variable anode_coupling
    variable port
    return [list "Cbypass cathode 0 $cathode_bypass" "Ccoupling anode port $anode_coupling" "Rport port 0 $port"]
}

# Timing deck of the gate drivers with their loads, fed as the benches feed on
proc ragbias::driver::gates_deck {includes temp vdd sizes text} {
    variable nfet
    variable pfet
    variable switch_length
    set lines [concat [list "* ragbias driver size: gate drivers at $temp C"] $includes [list ".temp $temp" ".option klu method=gear"]]
    set body [lindex [regexp -inline {(?s)\.subckt driver_gates.*?\.ends driver_gates} $text] 0]
    lappend lines {*}[split $body \n]
    lappend lines "Vdd vdd 0 $vdd"
    lappend lines "Vsource source 0 pwl(0 0 20n 0 21n $vdd 60n $vdd 61n 0)"
    lappend lines {*}[on_drivers]
    lappend lines "Xgates on en gsw pd vdd 0 driver_gates"

    # Gates that the drivers carry
    lappend lines [format "XT td en 0 0 %s w=%g l=%g" $nfet [dict get $sizes tail_switch] $switch_length]
    lappend lines [format "XPu vdd en vdd vdd %s w=%g l=%g" $pfet [dict get $sizes pullup_width] $switch_length]
    lappend lines "Cbypass cathode 0 [dict get $sizes cathode_cap]"
    for {set index 1} {$index <= [dict get $sizes ground_fingers]} {incr index} {
        lappend lines [format "XG%d cathode gsw 0 0 %s w=%g l=%g" $index $nfet [dict get $sizes ground_finger] $switch_length]
    }
    lappend lines [format "XU cathode gsw vdd vdd %s w=%g l=%g" $pfet [dict get $sizes cathode_pullup] $switch_length]
    lappend lines [format "XD 0 pd 0 0 %s w=%g l=%g" $nfet [dict get $sizes anode_pulldown] $switch_length]
    set half [expr {$vdd / 2}]
    lappend lines ".control" "option numdgt=12" "tran 2p 80n"
    foreach {name node edge after} {on_rise on rise 10n on_fall on fall 40n en_rise en rise 10n en_fall en fall 40n
            gsw_rise gsw rise 10n gsw_fall gsw fall 40n pd_fall pd fall 10n pd_rise pd rise 40n} {
        lappend lines "meas tran $name when v($node)=$half $edge=1 from=$after"
        lappend lines "echo \"figure: $name \$&$name\""
    }
    lappend lines "meas tran cathode_kick min v(cathode) from=60n to=70n" "echo \"figure: cathode_kick \$&cathode_kick\""
    return [concat $lines [ragbias::spice::finish]]
}

# Turn-on deck of the switched tail, fed from nbias through its isolation resistor
proc ragbias::driver::tail_deck {includes temp vdd unit sizes} {
    variable nfet
    variable isolator
    variable switch_length
    set lines [concat [list "* ragbias driver size: tail turn-on at $temp C"] $includes [list ".temp $temp" ".option klu method=gear"]]
    lappend lines {*}[split [string trim $unit] \n]
    lappend lines "Vdd vdd 0 $vdd" "Iin vdd nbias [dict get $sizes iref]"
    for {set index 1} {$index <= [dict get $sizes input_units]} {incr index} {
        lappend lines "Xin$index nbias nbias 0 mirror_unit"
    }
    lappend lines [format "XRf nbias tb 0 %s w=0.35 l=%g" $isolator [dict get $sizes isolation_length]]
    for {set index 1} {$index <= [dict get $sizes tail_units]} {incr index} {
        lappend lines "Xtail$index td tb 0 mirror_unit"
    }
    lappend lines [format "XT common en td 0 %s w=%g l=%g" $nfet [dict get $sizes tail_switch] $switch_length]
    lappend lines "Vcommon common 0 [dict get $sizes common]"
    lappend lines "Ven en 0 pwl(0 0 10n 0 10.2n $vdd)"
    lappend lines ".control" "option numdgt=12" "tran 10p 30n"
    lappend lines "meas tran tail_kick avg i(Vcommon) from=10.5n to=14n"
    lappend lines "echo \"figure: tail_kick \$&tail_kick\""
    lappend lines "meas tran tail_late find i(Vcommon) at=30n"
    lappend lines "echo \"figure: tail_late \$&tail_late\""
    return [concat $lines [ragbias::spice::finish]]
}

# Macromodel of the loop: the OTA's simulated output currents behind mirror lags, the pass
# device's own table and gate capacitances, the sense resistor, the switches, and the anode and
# cathode nodes with the array's junction law
proc ragbias::driver::loop_transient {model} {
    foreach key {vdd temp vr ion pass_table pass_width rsense tail mirror_gain source_lag mirror_lag sink_lag
            tail_dc ota_table pullup_res pullup_current ideality saturation cells anode_cap cathode_cap rgnd cathode_res
            switch_table pulldown_width gate_on gate_fixed gate_caps gate_drain_caps cathode_kick dead
            span en_delay gsw_delay pd_delay edge} {
        set $key [dict get $model $key]
    }
    set ceiling [expr {[dict exists $model ceiling] ? [dict get $model ceiling] : Inf}]
    set step [expr {[dict exists $model step] ? [dict get $model step] : 10e-12}]
    set vt [expr {$ideality * 1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set vb [expr {$vdd - $vr}]
    set on [expr {$edge eq "on"}]
    lassign $pass_table first spacing currents
    set last [expr {[llength $currents] - 1}]
    set wide [expr {$rsense * $pass_width}]

    # Output currents of the OTA at this tail, between those simulated on the DC tail and on twice it,
    # with the output at the gate's ON level and near vdd
    lassign $ota_table ota_first ota_spacing single_source single_sink double_source double_sink high_single_source high_single_sink high_double_source high_double_sink
    set kick [expr {$tail / $tail_dc - 1}]
    foreach {name single double divisor} [list source $single_source $double_source 1 sink $single_sink $double_sink $mirror_gain \
            high_source $high_single_source $high_double_source 1 high_sink $high_single_sink $high_double_sink $mirror_gain] {
        set ${name}_table [list $ota_first $ota_spacing [lmap one $single two $double {expr {($one + ($two - $one) * $kick) / $divisor}}]]
    }
    set level_span [expr {$vdd - 0.1 - $gate_on}]

    # Shorten the mirror lags as the mirrors' gm rises with the kicked tail current, square-law
    set faster [expr {sqrt($tail / $tail_dc)}]
    set source_share [expr {1 - exp(-$step * $faster / $source_lag)}]
    set mirror_share [expr {1 - exp(-$step * $faster / $mirror_lag)}]
    set sink_share [expr {1 - exp(-$step * $faster / $sink_lag)}]
    set leak [expr {$cells * $saturation}]

    # Start in the mode before the edge
    if {$on} {
        set sourced 0.0
        set mirrored 0.0
        set sunk 0.0
        set pg $vdd
        set va 0.0
        set vc $vdd
    } else {
        set pg $gate_on
        set sourced [table_value $source_table 0.0]
        set mirrored [table_value $sink_table 0.0]
        set sunk [expr {$mirror_gain * $mirrored}]
        set vc [expr {$ion * $rgnd}]
        set va [expr {$vc + $vt * log($ion / $leak + 1)}]
    }
    set was_grounded [expr {!$on}]
    set sense $vdd
    set sense_change 0.0
    set anode_change 0.0
    set quarter ""
    set reached ""
    set aborted 0
    set times {}
    set values {}
    set count [expr {int(round($span / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]

        # Sense node, where the pass current through Rsense meets the table, by guarded Newton steps
        set low $pg
        set high $vdd
        set previous $sense
        if {$sense < $low || $sense > $high} {
            set sense [expr {($low + $high) / 2}]
        }
        for {set iteration 0} {$iteration < 60} {incr iteration} {
            set position [expr {($sense - $pg - $first) / $spacing}]
            if {$position <= 0} {
                set segment -1
                set current [lindex $currents 0]
                set slope 0.0
            } elseif {$position >= $last} {
                set segment $last
                set current [lindex $currents end]
                set slope 0.0
            } else {
                set segment [expr {int($position)}]
                set lower [lindex $currents $segment]
                set upper [lindex $currents [expr {$segment + 1}]]
                set current [expr {$lower + ($upper - $lower) * ($position - $segment)}]
                set slope [expr {($upper - $lower) / $spacing}]
            }
            set error [expr {$sense - $vdd + $wide * $current}]
            if {$error < 0} {
                set low $sense
            } else {
                set high $sense
            }
            set next [expr {$sense - $error / (1 + $wide * $slope)}]
            if {$next < $low || $next > $high} {
                set next [expr {($low + $high) / 2}]
                set sense $next
                continue
            }

            # The table is linear within a segment, so a Newton step that stays in it is exact
            set position [expr {($next - $pg - $first) / $spacing}]
            set landed [expr {$position <= 0 ? -1 : $position >= $last ? $last : int($position)}]
            set current [expr {$current + $slope * ($next - $sense)}]
            set sense $next
            if {$landed == $segment} {
                break
            }
        }
        set ipass [expr {$va >= $sense ? 0.0 : $current * $pass_width}]
        if {$index} {
            set sense_change [expr {$sense - $previous}]
        }

        # OTA output: the sourcing mirror behind its lag, and the sinking path through two mirrors
        # behind a lag each
        set enabled [expr {$on ? $time >= $en_delay + $dead : $time < $en_delay}]
        set source_target 0.0
        set inverting 0.0
        if {$enabled} {
            set difference [expr {$sense - $vb}]
            set level [expr {min(1.0, max(0.0, ($pg - $gate_on) / $level_span))}]
            set low [table_value $source_table $difference]
            set source_target [expr {$low + ([table_value $high_source_table $difference] - $low) * $level}]
            set low [table_value $sink_table $difference]
            set inverting [expr {$low + ([table_value $high_sink_table $difference] - $low) * $level}]
        }
        set sourced [expr {$sourced + ($source_target - $sourced) * $source_share}]
        set mirrored [expr {$mirrored + ($inverting - $mirrored) * $mirror_share}]
        set sunk [expr {$sunk + ($mirror_gain * $mirrored - $sunk) * $sink_share}]
        set pullup 0.0
        if {!$enabled} {
            set pullup [expr {$pullup_current * tanh(($vdd - $pg) / ($pullup_current * $pullup_res))}]
        }

        # Gate: the source and bulk part of the pass device's capacitance follows the sense node,
        # and the drain part the anode, each a step behind
        set cgg [gate_capacitance $gate_caps [expr {$sense - $pg}]]
        set cgd [gate_capacitance $gate_drain_caps [expr {$sense - $pg}]]
        set charge [expr {($sourced - $sunk + $pullup) * $step + ($cgg - $cgd) * $sense_change + $cgd * $anode_change}]
        set gate [expr {min($vdd, max(0.0, $pg + $charge / ($gate_fixed + $cgg)))}]
        set gate_change [expr {$gate - $pg}]
        set pg $gate

        # Switches of the anode and the cathode
        set grounded [expr {$on ? $time >= $gsw_delay : $time < $gsw_delay}]
        if {$grounded != $was_grounded} {
            if {!$grounded} {
                set vc [expr {$vc + $cathode_kick}]
            }
            set was_grounded $grounded
        }
        set ipulldown 0.0
        if {$on ? $time < $pd_delay : $time >= $pd_delay} {
            set ipulldown [expr {($va < 0 ? -1 : 1) * [table_value $switch_table [expr {abs($va)}]] * $pulldown_width}]
        }
        if {$grounded} {
            set iground [expr {$vc / $rgnd}]
            set ground_conductance [expr {1.0 / $rgnd}]
        } else {
            set iground [expr {-($vdd - $vc) / $cathode_res}]
            set ground_conductance [expr {1.0 / $cathode_res}]
        }

        # Step the junction and the ground path implicitly, because both are far stiffer than the
        # step, and the rest explicitly
        set exponential [expr {$leak * exp(min(60.0, ($va - $vc) / $vt))}]
        set idiode [expr {$exponential - $leak}]
        set junction [expr {$exponential / $vt * $step}]
        set anode_charge [expr {($ipass - $ipulldown - $idiode) * $step + $cgd * $gate_change}]
        set cathode_charge [expr {($idiode - $iground) * $step}]
        set anode_self [expr {$anode_cap + $junction}]
        set cathode_self [expr {$cathode_cap + $junction + $ground_conductance * $step}]
        set determinant [expr {$anode_self * $cathode_self - $junction * $junction}]
        set anode_change [expr {($anode_charge * $cathode_self + $junction * $cathode_charge) / $determinant}]
        set cathode_change [expr {($anode_self * $cathode_charge + $junction * $anode_charge) / $determinant}]
        set idiode [expr {$idiode + $junction / $step * ($anode_change - $cathode_change)}]
        set va [expr {$va + $anode_change}]
        set vc [expr {$vc + $cathode_change}]

        if {$on} {
            set swing [expr {($vdd - $pg) / ($vdd - $gate_on)}]
            if {$quarter eq "" && $swing >= 0.25} {
                set quarter $time
            }
            if {$reached eq "" && $swing >= 0.75} {
                set reached [expr {$time - $quarter}]
            }
        }
        lappend times $time
        lappend values $idiode
        if {$idiode > $ceiling} {
            set aborted 1
            break
        }
    }
    return [list $times $values $reached $aborted]
}

# Predicted settling of one edge, from the macromodel
# A model with a ceiling stops once the current passes it, and then gives no settling time
proc ragbias::driver::settling {model edge} {
    dict set model edge $edge
    lassign [loop_transient $model] times currents reached aborted
    set peak [tcl::mathfunc::max {*}$currents]
    if {$aborted} {
        return [list "" $peak $reached]
    }
    set final [expr {$edge eq "on" ? [dict get $model ion] : 0.0}]
    set band [expr {0.1 * [dict get $model ion]}]
    set settled [ragbias::wave::settle $times $currents $final $band 0.0]
    return [list $settled $peak $reached]
}

# Read and check the command line
proc ragbias::driver::inputs {arguments settings} {
    variable rating
    set command "driver size"
    set options [ragbias::options $command $arguments $settings]
    foreach name {ion vdd tsw} {
        if {[dict get $options $name] eq ""} {
            ragbias::fail "$command: -$name is required"
        }
    }
    set ion [ragbias::positive $command -ion [dict get $options ion]]
    set vdd [ragbias::positive $command -vdd [dict get $options vdd]]
    set tsw [ragbias::positive $command -tsw [dict get $options tsw]]
    set iref [ragbias::positive $command -iref [dict get $options iref]]
    if {$vdd > $rating} {
        ragbias::fail "$command: -vdd [dict get $options vdd] is above the $rating V rating of the g5v0d10v5 devices"
    }
    set cells [dict get $options cells]
    if {$cells ne ""} {
        set cells [ragbias::positive_integer $command -cells $cells]
    }
    set name [dict get $options name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        ragbias::fail "$command: -name '$name' is not a plain cell name"
    }
    if {[dict get $options keep] ni {0 1}} {
        ragbias::fail "$command: -keep must be 0 or 1, not '[dict get $options keep]'"
    }
    set ratio [expr {int(round($ion / $iref))}]
    if {$ratio < 2 || abs($ratio * $iref - $ion) > 1e-6 * $ion} {
        ragbias::fail "$command: -ion must be a whole multiple of -iref of 2 or more, not [format %g [expr {$ion / $iref}]]"
    }
    return [dict create ion $ion vdd $vdd tsw $tsw iref $iref cells $cells name $name ratio $ratio \
        device [dict get $options device] corner [dict get $options corner] folder [dict get $settings records] \
        keep [dict get $options keep]]
}

# Open the loop at the pass gates: drive them from the ON operating point with an AC source,
# and keep the OTA's load with a copy of the pass fingers held at their operating point
proc ragbias::driver::open_loop {netlist gate anode sense} {
    set opened {}
    set fingers 0
    set inside 0
    foreach line [split $netlist \n] {
        if {[regexp {^\.subckt\s+driver\s} $line]} {
            set inside 1
        }
        if {$inside && [regexp {^(X\S+) anode pg sa sa (\S*pfet\S*.*)$} $line -> name rest]} {
            lappend opened "$name anode loop sa sa $rest" "${name}load loaddrain pg loadsource loadsource $rest"
            incr fingers
            continue
        }

        # Keep the terminal order of a finger that the extraction turned round
        if {$inside && [regexp {^(X\S+) sa pg anode sa (\S*pfet\S*.*)$} $line -> name rest]} {
            lappend opened "$name sa loop anode sa $rest" "${name}load loadsource pg loaddrain loadsource $rest"
            incr fingers
            continue
        }
        if {$inside && [regexp {^\.ends\M} $line]} {
            if {!$fingers} {
                ragbias::fail "the driver has no pass fingers on anode, pg and sa to open the loop at"
            }
            lappend opened [format "Vloop loop 0 dc %.9g ac 1" $gate]
            lappend opened [format "Vloaddrain loaddrain 0 %.9g" $anode]
            lappend opened [format "Vloadsource loadsource 0 %.9g" $sense]
            set inside 0
        }
        lappend opened $line
    }
    if {!$fingers} {
        ragbias::fail "the netlist has no subcircuit driver to open the loop of"
    }
    return [join $opened \n]
}

# Command line of ragbias driver size
proc ragbias::driver::main {arguments} {
    variable rating
    variable supply_low
    variable slow
    variable cold
    variable hot
    variable unit_current
    variable vr_limits
    variable resistor_margin
    variable pass_finger
    variable pass_drop
    variable gate_floor
    variable pass_margin
    variable load_density
    variable sink_density
    variable mirror_gain
    variable slew_share
    variable tail_switch
    variable pole_ratio
    variable least_compensation
    variable most_compensation
    variable compensation_step
    variable overshoot
    variable hold_capacitance
    variable isolation
    variable rgnd_share
    variable rgnd_limit
    variable ground_finger
    variable pullup_share
    variable least_width
    variable inverter
    variable fanout
    variable cathode_bypass
    variable anode_coupling
    variable mirror_copy
    variable mirror_array
    variable input_units
    source [file join $::ragbias::library wave.tcl]

    set command "driver size"
    set started [clock milliseconds]
    set settings [ragbias::record::settings]
    set options [inputs $arguments $settings]
    dict with options {}
    set temp 27
    set copy_units $input_units

    # Choose the array record
    set paths [arrays $folder $corner $device $cells]
    if {![llength $paths]} {
        set which [expr {$device eq "" ? "" : " of $device"}]
        ragbias::fail "$command: no array record$which at corner $corner in $folder (run ragbias arm size first)"
    }
    if {[llength $paths] > 1} {
        set found [lmap path $paths {set record [ragbias::record::load $path]; format "%s x %d" [dict get $record device] [dict get $record cells]}]
        ragbias::fail "$command: [llength $paths] array records could serve at corner $corner ([join $found {, }]), so name one with -device, -cells or in ragbias.settings"
    }
    set array_path [lindex $paths 0]
    set record [ragbias::record::load $array_path]
    set device [dict get $record device]
    set unit_path [file join $folder [dict get $record unit_record]]
    set unit_record [ragbias::record::load $unit_path]
    ragbias::record::require $unit_record $unit_path {is_a n width_um length_um} $command
    set width [dict get $unit_record width_um]
    set length [dict get $unit_record length_um]
    set array [dict create device $device cells [dict get $record cells] area [expr {$width * $length}] perimeter [expr {2 * ($width + $length)}]]
    ragbias::say $command "[dict get $record cells] units of $device at corner $corner, from $array_path"

    # Mirror unit of the copy and the tail
    set mirror_path [file join netlist mirror_unit.spice]
    if {![file isfile $mirror_path]} {
        ragbias::fail "$command: no schematic $mirror_path of the mirror unit"
    }
    set handle [open $mirror_path]
    set unit [read $handle]
    close $handle

    # Split the resistor ratio into parallel and series units
    set sense_units ""
    for {set units 1} {$units <= $ratio} {incr units} {
        if {$ratio % $units == 0 && $units * $unit_current >= $ion} {
            set sense_units $units
            break
        }
    }
    set reference_units [expr {$ratio / $sense_units}]
    set low [expr {$supply_low * $vdd}]

    # Characterise at the slow corner, cold and hot, at the low supply
    set job [file join build runs driver-[pid]]
    file delete -force $job
    set provisional [dict create ion $ion source [expr {$low - [lindex $vr_limits 1]}] drain [expr {$low - [lindex $vr_limits 1] - $pass_drop}] \
        low $low half 150e-6 load_width 80 sink_width 20 gate 1.2 \
        unit $unit iref $iref input_units $input_units copy_units $copy_units copy_drain [expr {$low - [lindex $vr_limits 1]}]]
    set slow_kit [ragbias::card::load $slow]
    ragbias::say $command "characterising devices at $slow, $cold C and $hot C, [format %.2f $low] V"
    set coldest [devices $command [file join $job cold] $slow_kit $device $cold $low $array $provisional]
    set hottest [devices $command [file join $job hot] $slow_kit $device $hot $low $array $provisional]

    # Headroom at the slow corner sets Vr and the pass device
    set rgnd_target [expr {$rgnd_share * $rgnd_limit}]
    set array_drop [expr {[dict get $coldest array_v] + $ion * [dict get $record rs_ohm]}]
    set headroom [expr {$low - $array_drop - $ion * $rgnd_target}]
    set vr [expr {min([lindex $vr_limits 1], ($headroom - $pass_drop) / (1 + $resistor_margin))}]
    if {$vr < [lindex $vr_limits 0]} {
        ragbias::fail "$command: [format %.3f $headroom] V of headroom at $slow, $cold C leaves Vr [format %.3f $vr] V, under [lindex $vr_limits 0] V"
    }
    set gate_drop [expr {$low - $vr * (1 + $resistor_margin) - $gate_floor}]
    set per_um [table_value [dict get $coldest pass_table] $gate_drop]
    if {$per_um <= 0} {
        ragbias::fail "$command: the pass device carries nothing at a [format %.3f $gate_drop] V gate drop at $slow, $cold C"
    }
    set pass_fingers [expr {int(ceil($pass_margin * $ion / $per_um / $pass_finger - 1e-9))}]
    set pass_width [expr {$pass_fingers * $pass_finger}]

    # Ground switch from its on-resistance, hot
    set ron_um [expr {0.05 / [dict get $hottest gnd_id] * 10}]
    set ground_fingers [expr {int(ceil($ron_um / $rgnd_target / $ground_finger - 1e-9))}]
    set ground_width [expr {$ground_fingers * $ground_finger}]
    ragbias::say $command [format "array %.3f V, headroom %.3f V, Vr %.3f V, pass %g um, ground switch %g um" $array_drop $headroom $vr $pass_width $ground_width]

    # Characterise at the prediction corner, resizing the OTA until its tail settles
    set kit [ragbias::card::load $corner]
    set tail_units [expr {30 * $input_units}]
    set compensation $least_compensation
    set anode_on [expr {$vdd - $vr - $pass_drop}]
    for {set round 1} {$round <= 4} {incr round} {
        set tail [expr {$tail_units * $iref / $input_units}]
        set half [expr {$tail / 2}]
        set load_width [expr {max($least_width, round($half / $load_density))}]
        set sink_width [expr {max($least_width, round($half / $sink_density))}]
        set gate [expr {$round == 1 ? $vdd / 3 : $gate_on}]
        set sizes [dict create ion $ion source [expr {$vdd - $vr}] drain $anode_on low $vdd \
            half $half load_width $load_width sink_width $sink_width gate $gate \
            unit $unit iref $iref input_units $input_units copy_units $copy_units copy_drain [expr {$vdd - $vr}]]
        set typical [devices $command [file join $job $corner-$round] $kit $device $temp $vdd $array $sizes]
        set table [dict get $typical pass_table]

        # Hold the pass device's drain at the anode's ON level from the next round on
        set anode_on [expr {[dict get $typical array_v] + $ion * 0.05 / [dict get $typical gnd_id] * 10 / $ground_width}]
        set vsg_on [pass_drop $table [expr {$ion / $pass_width}]]
        if {$vsg_on eq ""} {
            ragbias::fail "$command: the pass device cannot carry [format %g $ion] A at corner $corner"
        }
        set gate_on [expr {$vdd - $vr - $vsg_on}]
        set pass_gm [expr {([table_value $table [expr {$vsg_on + 0.01}]] - [table_value $table [expr {$vsg_on - 0.01}]]) / 0.02 * $pass_width}]
        lassign [resistor_line $typical r1 r2] offset slope
        set unit_length [expr {round(($vr / ($iref * $reference_units) - $offset) / $slope * 100) / 100.0}]
        set unit_res [expr {$offset + $slope * $unit_length}]
        set rsense [expr {$unit_res / $sense_units}]
        set degeneration [expr {$pass_gm * $rsense / (1 + $pass_gm * $rsense)}]
        set mirror_cap [expr {[dict get $typical load_cap] * (2 + $mirror_gain)}]
        set gate_caps [lmap key {pass_c0 pass_c1 pass_c2} {expr {[dict get $typical $key] / 10 * $pass_width}}]
        set output_cap [expr {$mirror_gain * ([dict get $typical out5_cap] + [dict get $typical out8_cap])}]
        set parasitic [expr {[gate_capacitance $gate_caps $vsg_on] + $output_cap}]
        set needed [expr {$pole_ratio * $mirror_gain * [dict get $typical pair_gm] * $degeneration * $mirror_cap / [dict get $typical load_gm]}]
        set compensation [expr {max($least_compensation, $needed - $parasitic)}]
        set gate_cap [expr {$compensation + $parasitic}]
        set wanted [expr {$gate_cap * ($vdd - $gate_on) / ($mirror_gain * $slew_share * $tsw)}]
        set next [expr {max(2, int(ceil($wanted * $input_units / $iref - 1e-9)))}]
        ragbias::say $command [format "round %d: tail %d units, Cc %.3f pF, gate %.3f pF" $round $tail_units [expr {$compensation * 1e12}] [expr {$gate_cap * 1e12}]]
        if {$next == $tail_units && $round > 1} {
            break
        }
        set tail_units $next
    }
    set vr [expr {$iref * $reference_units * $unit_res}]

    # Capacitors and the isolation resistor
    set density [expr {[dict get $typical cap_f] / 100.0}]
    set hold_side [expr {round(sqrt($hold_capacitance / $density) * 100) / 100.0}]
    set compensation_side [expr {round(sqrt($compensation / $density) * 100) / 100.0}]
    lassign [resistor_line $typical x1 x2] x_offset x_slope
    set isolation_length [expr {round(($isolation - $x_offset) / $x_slope * 100) / 100.0}]

    # Switches and gate drivers
    set pu_ron_um [expr {0.05 / [dict get $typical pu_id] * 10}]
    set n_ron_um [expr {0.05 / [dict get $typical gnd_id] * 10}]
    set pullup_width [expr {max($least_width, ceil($pu_ron_um * $gate_cap / ($pullup_share * $tsw)))}]
    set anode_cap [expr {$anode_coupling + [dict get $typical pass_drain] / 10 * $pass_width + [dict get $record cj0_f]}]
    set cathode_cap [expr {$cathode_bypass + [dict get $record cj0_f]}]
    set anode_pulldown [expr {max($least_width, ceil($n_ron_um * $anode_cap / (0.1 * $tsw)))}]
    set cathode_pullup [expr {max($least_width, ceil($pu_ron_um * $cathode_cap / (0.25 * $tsw)))}]
    set last [expr {max($least_width, round($ground_width / double($fanout * $fanout)))}]
    lassign $inverter first_n first_p
    set ratio_p [expr {double($first_p) / $first_n}]
    set chain {}
    foreach stage [list [expr {$last / double($fanout * $fanout)}] [expr {$last / double($fanout)}] $last] {
        set stage [expr {max($least_width, round($stage))}]
        lappend chain [list $stage [expr {$stage * $ratio_p}]]
    }

    # Starve the middle stage's pull-up, so that the ground switch opens only after the pass
    # device is off and its gate charge kicks a reverse-biased array
    lset chain 1 1 $least_width
    set sizes [dict create sense_units $sense_units reference_units $reference_units unit_length $unit_length \
        hold_side $hold_side compensation_side $compensation_side copy_units $copy_units input_units $input_units isolation_length $isolation_length \
        tail_units $tail_units tail_switch $tail_switch load_width $load_width sink_width $sink_width mirror_gain $mirror_gain \
        pass_fingers $pass_fingers pass_finger $pass_finger pullup_width $pullup_width \
        ground_fingers $ground_fingers ground_finger $ground_finger cathode_pullup $cathode_pullup anode_pulldown $anode_pulldown \
        inverter $inverter enable [list [expr {2 * $first_n}] [expr {2 * $first_p}]] chain $chain \
        pulldown_gate [list [expr {2 * $first_n}] [expr {$first_p / 5.0}]]]
    set text [netlist $sizes "ragbias $command [join $arguments]"]

    # Time the gate drivers with their loads
    set gates [file join $job gates]
    ragbias::spice::run $command $gates gates [gates_deck [includes $kit $device] $temp $vdd [dict merge $sizes [dict create cathode_cap $cathode_cap]] $text] {}
    set timing [echoed $command $gates gates]
    foreach key {on_rise on_fall en_rise en_fall gsw_rise gsw_fall pd_fall pd_rise cathode_kick} {
        if {![dict exists $timing $key]} {
            ragbias::fail "$command: the gate-driver run in $gates gave no $key"
        }
    }

    # Tail current just after it is switched on
    set tail_folder [file join $job tail]
    set tail_sizes [dict merge $sizes [dict create iref $iref common [expr {$vdd - $vr - [dict get $typical pair_vgs]}]]]
    ragbias::spice::run $command $tail_folder tail [tail_deck [includes $kit $device] $temp $vdd $unit $tail_sizes] {}
    set tail_figures [echoed $command $tail_folder tail]
    foreach key {tail_kick tail_late} {
        if {![dict exists $tail_figures $key]} {
            ragbias::fail "$command: the tail run in $tail_folder gave no $key"
        }
    }
    set tail_kick [expr {abs([dict get $tail_figures tail_kick])}]

    # Loop gain and the ON current
    # The output devices were characterised at one mirror unit's width and current, and carry
    # mirror_gain times both in the OTA, so their conductance scales with it as the gain does
    set gain [expr {[dict get $typical pair_gm] / ([dict get $typical out5_gds] + [dict get $typical out8_gds])}]
    set loop [expr {$gain * $degeneration}]
    set copy_ratio [expr {-[dict get $typical copy_i] * $input_units / ($iref * $copy_units)}]

    # The loop settles where the OTA's output currents balance at the gate's ON level. Their
    # difference there over the pair's gm is the input error, which holds the finite gain.
    set offset [expr {([dict get $typical out5_id] - [dict get $typical path8_id]) / [dict get $typical pair_gm]}]
    set drop [expr {$iref * $copy_ratio * $reference_units * $unit_res}]
    set ion_predicted [expr {($drop - $offset) / $rsense}]
    set unity [expr {$mirror_gain * [dict get $typical pair_gm] * $degeneration / (2 * acos(-1) * $gate_cap)}]

    # Settling from the macromodel, with the junction's saturation current taken from the array's
    # drop at the prediction's temperature, because the unit record holds it at the card's
    set thermal [expr {[dict get $unit_record n] * 1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set saturation [expr {$ion / ([dict get $array cells] * (exp([dict get $typical array_v] / $thermal) - 1))}]
    set source_lag [expr {[dict get $typical load_cap] * (1 + $mirror_gain) / [dict get $typical load_gm]}]
    set mirror_lag [expr {[dict get $typical load_cap] * 2 / [dict get $typical load_gm]}]
    set sink_lag [expr {[dict get $typical sink_cap] * (1 + $mirror_gain) / [dict get $typical sink_gm]}]
    set model [dict create vdd $vdd temp $temp vr $vr ion $ion_predicted pass_table $table pass_width $pass_width \
        rsense $rsense pair_gm [dict get $typical pair_gm] tail [expr {$tail_units * $iref / $input_units}] \
        tail_dc [expr {$tail_units * $iref / $input_units}] ota_table [dict get $typical ota_table] mirror_gain $mirror_gain \
        source_lag $source_lag mirror_lag $mirror_lag sink_lag $sink_lag pullup_res [expr {$pu_ron_um / $pullup_width}] \
        pullup_current [expr {abs([dict get $typical pu_sat]) / 10 * $pullup_width}] \
        ideality [dict get $unit_record n] saturation $saturation cells [dict get $array cells] \
        anode_cap $anode_cap cathode_cap $cathode_cap rgnd [expr {$n_ron_um / $ground_width}] \
        cathode_res [expr {$pu_ron_um / $cathode_pullup}] switch_table [dict get $typical switch_table] pulldown_width $anode_pulldown \
        gate_on $gate_on]
    set fixed [expr {$gate_cap - [gate_capacitance $gate_caps $vsg_on]}]
    dict set model gate_fixed $fixed
    dict set model gate_caps $gate_caps
    dict set model gate_drain_caps [lmap key {pass_cgd0 pass_cgd1 pass_cgd2} {expr {[dict get $typical $key] / 10 * $pass_width}}]
    dict set model cathode_kick [dict get $timing cathode_kick]

    # Dead time of the ON edge, while the kicked tail brings the sinking mirrors' gates from their
    # OFF levels to where they start to conduct
    set load_charge [expr {[dict get $typical load_cap] * 2 * ($vdd - [dict get $typical load_vth])}]
    set sink_charge [expr {[dict get $typical sink_cap] * (1 + $mirror_gain) * [dict get $typical sink_vth]}]
    dict set model dead [expr {($load_charge + $sink_charge) / $tail_kick}]
    set on_model [dict merge $model [dict create span [expr {3 * $tsw}] tail $tail_kick \
        en_delay [expr {[dict get $timing en_rise] - [dict get $timing on_rise]}] \
        gsw_delay [expr {[dict get $timing gsw_rise] - [dict get $timing on_rise]}] \
        pd_delay [expr {[dict get $timing pd_fall] - [dict get $timing on_rise]}]]]
    set off_model [dict merge $model [dict create span $tsw dead 0.0 tail [expr {abs([dict get $tail_figures tail_late])}] \
        en_delay [expr {[dict get $timing en_fall] - [dict get $timing on_fall]}] \
        gsw_delay [expr {[dict get $timing gsw_fall] - [dict get $timing on_fall]}] \
        pd_delay [expr {[dict get $timing pd_rise] - [dict get $timing on_fall]}]]]

    # Least compensation whose predicted overshoot stays within its limit
    set base [expr {$fixed - $compensation}]
    set chosen ""
    for {set candidate $least_compensation} {$candidate <= $most_compensation + 1e-15} {set candidate [expr {$candidate + $compensation_step}]} {
        dict set on_model gate_fixed [expr {$base + $candidate}]
        dict set on_model ceiling [expr {(1 + $overshoot) * $ion_predicted}]
        lassign [settling $on_model on] ton peak reached
        if {$ton ne ""} {
            set chosen $candidate
            break
        }
    }
    if {$chosen eq ""} {
        ragbias::fail "$command: no compensation up to [format %.2f [expr {$most_compensation * 1e12}]] pF keeps the predicted overshoot within [expr {100 * $overshoot}]%"
    }
    set compensation $chosen
    set gate_cap [expr {$base + $compensation + [gate_capacitance $gate_caps $vsg_on]}]
    dict set off_model gate_fixed [expr {$base + $compensation}]
    if {$reached eq ""} {
        ragbias::fail "$command: the pass gate never swings three quarters of the way to its ON level in the predicted OFF-to-ON transient"
    }

    # Slew time of the whole swing at the rate of its middle half
    set slew [expr {2 * $reached}]
    lassign [settling $off_model off] toff
    set unity [expr {$mirror_gain * [dict get $typical pair_gm] * $degeneration / (2 * acos(-1) * $gate_cap)}]
    dict set sizes compensation_side [expr {round(sqrt($compensation / $density) * 100) / 100.0}]
    set text [netlist $sizes "ragbias $command [join $arguments]"]
    ragbias::say $command [format "compensation %.2f pF, predicted overshoot %.1f%%" [expr {$compensation * 1e12}] [expr {100 * ($peak / $ion_predicted - 1)}]]
    if {$keep} {
        set handle [open [file join $job model.txt] w]
        puts $handle "# Macromodels of the two edges, written by ragbias $command [join $arguments]"
        puts $handle [list on $on_model off $off_model timing $timing]
        close $handle
    }

    # OFF state
    set leak [expr {[table_value $table 0.0] * $pass_width}]
    set ioff [expr {$iref + $leak}]
    set vrev $vdd
    set rgnd [expr {$n_ron_um / $ground_width}]
    set rgnd_slow [expr {$ron_um / $ground_width}]

    puts [format "  %-22s %12s  %s" figure predicted unit]
    foreach {label value unit} [list \
        "ON current" [format %.4f [expr {$ion_predicted * 1e3}]] mA \
        "loop gain" [format %.1f [expr {20 * log10($loop)}]] dB \
        "unity-gain frequency" [format %.1f [expr {$unity / 1e6}]] MHz \
        "gate slew" [format %.2f [expr {$slew * 1e9}]] ns \
        "OFF to ON" [format %.2f [expr {$ton * 1e9}]] ns \
        "ON to OFF" [format %.2f [expr {$toff * 1e9}]] ns \
        "OFF reverse bias" [format %.3f $vrev] V \
        "ground path, $corner" [format %.3f $rgnd] ohm \
        "ground path, $slow $hot C" [format %.3f $rgnd_slow] ohm \
        "OFF supply current" [format %.3f [expr {$ioff * 1e6}]] uA] {
        puts [format "  %-22s %12s  %s" $label $value $unit]
    }

    # Netlist and prediction, written under temporary names first
    set netlist_path [file join build netlist $name.spice]
    set record_path [file join $folder $name.json]
    file mkdir [file dirname $netlist_path]
    set handle [open $netlist_path.tmp w]
    puts $handle $text
    close $handle
    set temporary [ragbias::record::write $record_path [json::write object \
        {*}[ragbias::record::words [list kind driver device $device corner $corner array_record [file tail $array_path] \
            netlist $netlist_path mirror_copy $mirror_copy mirror_array $mirror_array command "ragbias $command [join $arguments]"]] \
        {*}[ragbias::record::figures [list ion_a $ion iref_a $iref vdd_v $vdd tsw_s $tsw temp_c $temp \
            tail_units $tail_units copy_units $copy_units input_units $input_units sense_units $sense_units reference_units $reference_units unit_length_um $unit_length \
            unit_ohm $unit_res vr_v $vr pass_width_um $pass_width ground_width_um $ground_width compensation_f $compensation \
            gate_f $gate_cap gate_on_v $gate_on tail_kick_a $tail_kick cathode_kick_v [dict get $timing cathode_kick] mirror_gain $mirror_gain loop_gain $loop unity_hz $unity]] \
        prediction [json::write object {*}[ragbias::record::figures [list ion_a $ion_predicted loop_error [expr {$offset / $drop}] \
            copy_ratio $copy_ratio offset_v $offset \
            ton_s $ton toff_s $toff slew_s $slew vrev_v $vrev rgnd_ohm $rgnd rgnd_slow_ohm $rgnd_slow ioff_a $ioff]]] \
        devices [layout_devices $text]]]
    file rename -force $netlist_path.tmp $netlist_path
    file rename -force $temporary $record_path
    ragbias::spice::release $command $job $keep
    ragbias::say $command "wrote $netlist_path and $record_path"
    ragbias::say $command [format "%d ngspice runs took %.2f s of %.2f s" $ragbias::spice::runs $ragbias::spice::seconds \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}
