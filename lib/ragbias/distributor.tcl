# ragbias distributor size
foreach part {card spice record fit cv varactor mag} {
    source [file join $::ragbias::library $part.tcl]
}

namespace eval ragbias::distributor {
    # Kit devices of the distributor
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable resistor sky130_fd_pr__res_high_po
    variable capacitor sky130_fd_pr__cap_mim_m3_1
    variable kit_parts [list $pfet $nfet $resistor $capacitor sky130_fd_pr__diode_pw2nd_05v5 sky130_fd_pr__pnp_05v5_W3p40L3p40]

    # The reference's schematics, the first of which gives the PMOS unit that the legs repeat
    variable reference_cells {netlist/reference.spice netlist/pnp_pair.spice netlist/mirror_unit.spice}

    # Ladder and feed strips, the width of the reference's segments, um
    variable strip_width 1.41
    variable probe_lengths {10 120}
    variable feed 1200.0

    # Temperatures of the flat taps, C, and the typical supply, V
    variable temps {-40 27 125}
    variable supply 3.3

    # Lowest supply, V, and the share of the legs' current that the top tap may cost there
    variable low_supply 3.0
    variable headroom_loss 0.01
    variable headroom_margin 0.5

    # Bypass of each well, this many times a varactor's Cmax, rounded up to a step, F
    variable bypass_ratio 11
    variable bypass_step 0.1e-12
    variable mim_sides {10 30}
    variable mim_frequency 1e6

    # Leg counts may move the ladder current this far from its target
    variable current_window 0.15

    # The composite C-V that the cv bench measures: rf's sweep {first last step}, V, and the frequency, Hz
    variable cv_sweep {-0.3 3.3 0.02}
    variable cv_frequency 1e6
}

# Tap targets, the lowest first
proc ragbias::distributor::targets {count center step} {
    set taps {}
    for {set index 0} {$index < $count} {incr index} {
        lappend taps [expr {$center + ($index - ($count - 1) / 2.0) * $step}]
    }
    return $taps
}

# Straight line through two points, {slope intercept}
proc ragbias::distributor::line {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        ragbias::fail "two strips of the same length give no sheet resistance"
    }
    set slope [expr {($y2 - $y1) / double($x2 - $x1)}]
    return [list $slope [expr {$y1 - $slope * $x1}]]
}

# Leg units on gp and gc whose sum, times the ladder's resistance, is flattest over temperature.
# units is a dict of temperature to {ip ic r}: the unit currents and the strip's resistance over its value at 27 C.
proc ragbias::distributor::legs {units current window} {
    variable temps
    lassign $temps cold nominal hot
    foreach temp $temps {
        lassign [dict get $units $temp] ip ic r
        dict set ptat $temp [expr {$ip * $r}]
        dict set ctat $temp [expr {$ic * $r}]
    }
    set rise_p [expr {[dict get $ptat $hot] - [dict get $ptat $cold]}]
    set rise_c [expr {[dict get $ctat $hot] - [dict get $ctat $cold]}]
    if {$rise_p * $rise_c >= 0} {
        ragbias::fail "the reference's gp and gc units do not move apart over temperature, so no sum of them is flat"
    }
    lassign [dict get $units $nominal] ip ic
    set ratio [expr {-$rise_c / $rise_p}]
    set real_c [expr {$current / ($ratio * $ip + $ic)}]
    set real_p [expr {$ratio * $real_c}]

    # Try the whole counts around the real ones
    set best ""
    for {set np 0} {$np <= ceil(2 * $real_p) + 2} {incr np} {
        for {set nc 0} {$nc <= ceil(2 * $real_c) + 2} {incr nc} {
            if {$np + $nc == 0} {
                continue
            }
            set sum [expr {$np * $ip + $nc * $ic}]
            set miss [expr {abs($sum / $current - 1)}]
            if {$miss > $window} {
                continue
            }
            set base [expr {$np * [dict get $ptat $nominal] + $nc * [dict get $ctat $nominal]}]
            set drift 0.0
            foreach temp $temps {
                set drift [expr {max($drift, abs(($np * [dict get $ptat $temp] + $nc * [dict get $ctat $temp]) / $base - 1))}]
            }
            set cost [expr {$drift + 0.25 * $miss}]
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $np $nc $drift $sum]
            }
        }
    }
    if {$best eq ""} {
        ragbias::fail "no whole count of leg units comes within [format %g [expr {100 * $window}]]% of [format %.4g [expr {$current * 1e6}]] uA"
    }
    lassign $best cost np nc drift sum
    return [dict create gp $np gc $nc drift $drift current $sum real_gp $real_p real_gc $real_c]
}

# Strip length of a resistance, from the sheet and end terms
proc ragbias::distributor::strip {ohm sheet} {
    lassign $sheet slope ends
    set length [expr {($ohm - $ends) / $slope}]
    if {$length <= 0} {
        ragbias::fail "[format %.4g $ohm] ohm is below the ends of a strip ([format %.4g $ends] ohm)"
    }
    return $length
}

# Side of a square MIM capacitor of a capacitance, from its area and perimeter terms
proc ragbias::distributor::mim_side {farad area perimeter} {
    if {$area <= 0} {
        ragbias::fail "the MIM capacitor's area term is [format %.4g $area] F/um2"
    }
    return [expr {(-4 * $perimeter + sqrt(16 * $perimeter ** 2 + 4 * $area * $farad)) / (2 * $area)}]
}

# Width and length of the reference's PMOS unit on gp and gc, read from its schematic, um
proc ragbias::distributor::reference_unit {path} {
    variable pfet
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sizes {}
    foreach {-> width length} [regexp -all -inline -line "^X\\S+\\s+\\S+\\s+(?:gp|gc)\\s+vdd\\s+vdd\\s+$pfet\\s+w=(\\S+)\\s+l=(\\S+)\\s*\$" $text] {
        if {![string is double -strict $width] || ![string is double -strict $length]} {
            ragbias::fail "$path: cannot read the PMOS unit w=$width l=$length"
        }
        set size [list [expr {double($width)}] [expr {double($length)}]]
        if {$size ni $sizes} {
            lappend sizes $size
        }
    }
    if {[llength $sizes] != 1} {
        ragbias::fail "$path holds [llength $sizes] sizes of $pfet on gp and gc, not one unit"
    }
    return [lindex $sizes 0]
}

# Deck of the reference at one temperature, at the typical and the lowest supply, with a unit of each leg
# at the top tap and deeper in saturation, and two strips
proc ragbias::distributor::reference_deck {includes cells unit temp top} {
    variable pfet
    variable resistor
    variable strip_width
    variable probe_lengths
    variable supply
    variable low_supply
    variable headroom_margin
    set lines [concat [list "* ragbias distributor size: reference units at $temp C"] $includes \
        [lmap cell $cells {format {.include "%s"} $cell}] [list ".temp $temp" ".option klu"]]
    lassign $unit unit_w unit_l
    set saves {}
    foreach {tag volt} [list typ $supply low $low_supply] {
        lappend lines "Vdd_$tag vdd_$tag 0 dc $volt" "Xref_$tag vdd_$tag 0 nbias_$tag 0 0 0 gp_$tag gc_$tag reference"
        foreach gate {gp gc} {
            foreach {probe drain} [list top $top deep [expr {$top - $headroom_margin}]] {
                set node ${gate}_${tag}_$probe
                lappend lines "V$node d_$node 0 dc $drain" \
                    "X$node d_$node ${gate}_$tag vdd_$tag vdd_$tag $pfet w=$unit_w l=$unit_l"
                lappend saves "i(V$node)"
            }
        }
        lappend saves "-i(Vdd_$tag)"
    }
    set index 0
    foreach length $probe_lengths {
        lappend lines "Vstrip$index strip$index 0 dc 1" "Xstrip$index strip$index 0 0 $resistor w=$strip_width l=$length"
        lappend saves "-i(Vstrip$index)"
        incr index
    }
    set names {}
    set index 0
    set lets {}
    foreach save $saves {
        lappend lets "let figure$index = $save"
        lappend names figure$index
        incr index
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "option numdgt=15" op {*}$lets "wrdata reference.txt [join $names]"
    return [concat $lines [ragbias::spice::finish]]
}

# Deck of two square MIM capacitors at 27 C
proc ragbias::distributor::mim_deck {includes} {
    variable capacitor
    variable mim_sides
    variable mim_frequency
    set lines [concat [list "* ragbias distributor size: MIM capacitors"] $includes [list ".temp 27" ".option klu"]]
    set currents {}
    foreach side $mim_sides {
        lappend lines "Vmim$side top$side 0 dc 0 ac 1" "Xmim$side top$side 0 $capacitor w=$side l=$side"
        lappend currents "i(Vmim$side)"
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "option numdgt=15" \
        "ac lin 1 $mim_frequency $mim_frequency" "wrdata mim.txt [join $currents]"
    return [concat $lines [ragbias::spice::finish]]
}

# Capacitances that one drawn device of the varactor row adds from its rf port to vss and to its well,
# from a ngspice netlist of Magic's flat extraction; gives {rf_vss rf_well}, F
proc ragbias::distributor::row_caps {command path} {
    if {![file isfile $path]} {
        ragbias::fail "$command: Magic wrote no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set to_vss 0.0
    set to_well 0.0
    set seen 0
    foreach line [split $text \n] {
        if {![regexp {^[Cc]} $line]} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != 4} {
            ragbias::fail "$command: $path holds a capacitor line it cannot read: '$line'"
        }
        lassign $tokens - a b value
        set farad [ragbias::quantity $command "the capacitor of '$line'" $value]
        set pair [lsort [list $a $b]]
        if {$pair eq {rf vss}} {
            set to_vss [expr {$to_vss + $farad}]
            incr seen
        } elseif {$pair eq {rf well}} {
            set to_well [expr {$to_well + $farad}]
            incr seen
        }
    }
    if {!$seen} {
        ragbias::fail "$command: $path gives rf no capacitance to vss or to its well, so the cell has no ports rf, well and vss"
    }
    return [list $to_vss $to_well]
}

# Extract one drawn device of the varactor row with Magic in a run folder; gives {rf_vss rf_well}, F
proc ragbias::distributor::row_load {command cell folder} {
    if {![file isfile $cell]} {
        ragbias::fail "$command: no row cell $cell, which make mag draws"
    }
    set folder [file normalize $folder]
    file delete -force $folder
    ragbias::mag::run $command $folder extract [list \
        "addpath [file dirname [file normalize $cell]]" \
        "load [file rootname [file tail $cell]] -silent" \
        "select top cell" \
        "extract path $folder" \
        "extract all" \
        "ext2spice hierarchy off" \
        "ext2spice cthresh 0" \
        "ext2spice format ngspice" \
        "ext2spice -o row.spice" \
        "puts \"row_load: extracted\"" \
        "quit -noprompt"] "row_load: extracted"
    return [row_caps $command [file join $folder row.spice]]
}

# Voltages of a sweep {first last step}, each computed from its index
proc ragbias::distributor::sweep_volts {sweep} {
    lassign $sweep first last step
    set count [expr {int(round(($last - $first) / $step)) + 1}]
    set volts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend volts [expr {$first + $index * $step}]
    }
    return $volts
}

# Capacitance into rf of varactors whose wells reach vss through their bypasses and, by their feeds, through the
# ladder, at one frequency: caps are the varactors' own small-signal capacitances, the lowest tap's first, and
# strips the ladder's resistances from vss up, ohm. The top of the ladder is a current source, so it is open.
proc ragbias::distributor::loaded_capacitance {caps strips feed bypass frequency} {
    set count [llength $caps]
    if {$count == 0 || [llength $strips] != $count} {
        ragbias::fail "[llength $caps] varactors on a ladder of [llength $strips] strips"
    }
    set omega [expr {2 * acos(-1) * $frequency}]

    # Nodes: the wells 0 to n-1 and the taps n to 2n-1; the system [G -B; B G] [xr; xi] = [0; omega C]
    set size [expr {2 * $count}]
    set g [lrepeat $size [lrepeat $size 0.0]]
    set b [lrepeat $size [lrepeat $size 0.0]]
    set stamp {{matrix a c value} {
        upvar 1 $matrix m
        lset m $a $a [expr {[lindex $m $a $a] + $value}]
        if {$c ne ""} {
            lset m $c $c [expr {[lindex $m $c $c] + $value}]
            lset m $a $c [expr {[lindex $m $a $c] - $value}]
            lset m $c $a [expr {[lindex $m $c $a] - $value}]
        }
    }}
    for {set index 0} {$index < $count} {incr index} {
        set tap [expr {$count + $index}]
        apply $stamp b $index "" [expr {$omega * ([lindex $caps $index] + $bypass)}]
        apply $stamp g $index $tap [expr {1.0 / $feed}]
        apply $stamp g $tap [expr {$index == 0 ? "" : $tap - 1}] [expr {1.0 / [lindex $strips $index]}]
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [concat [lindex $g $row] [lmap value [lindex $b $row] {expr {-$value}}]]
    }
    for {set row 0} {$row < $size} {incr row} {
        lappend matrix [concat [lindex $b $row] [lindex $g $row]]
    }
    set vector [concat [lrepeat $size 0.0] [lmap cap $caps {expr {$omega * $cap}}] [lrepeat $count 0.0]]
    set solution [ragbias::fit::solve $matrix $vector]
    if {$solution eq ""} {
        ragbias::fail "the wells' network is singular"
    }

    # The current into rf is j omega sum C (1 - v_well), so the capacitance is sum C (1 - Re v_well)
    set total 0.0
    for {set index 0} {$index < $count} {incr index} {
        set total [expr {$total + [lindex $caps $index] * (1 - [lindex $solution $index])}]
    }
    return $total
}

# The composite C-V on rf and that of a bank of the same varactors with their wells at the mean tap, from the
# fitted C(V) of one device, p = {c0 c1 v0 v1}, times the devices of a varactor. row is what each drawn device
# adds from rf {to vss, to its well}, F; the bank is test equipment and has none. Gives {volts block bank}.
proc ragbias::distributor::composite {p units taps strips feed bypass frequency volts {row {0.0 0.0}}} {
    lassign $row rf_vss rf_well
    set mean [expr {[tcl::mathop::+ {*}$taps] / double([llength $taps])}]
    set count [llength $taps]
    set block {}
    set bank {}
    foreach volt $volts {
        set caps [lmap tap $taps {expr {$units * ([ragbias::varactor::capacitance $p [expr {$volt - $tap}]] + $rf_well)}}]
        lappend block [expr {[loaded_capacitance $caps $strips $feed $bypass $frequency] + $count * $units * $rf_vss}]
        lappend bank [expr {$count * $units * [ragbias::varactor::capacitance $p [expr {$volt - $mean}]]}]
    }
    return [list $volts $block $bank]
}

# Netlist of the legs, ladder, feeds and bypasses
proc ragbias::distributor::netlist {plan} {
    variable pfet
    variable resistor
    variable capacitor
    variable strip_width
    lassign [dict get $plan unit] unit_w unit_l
    set count [llength [dict get $plan taps]]
    set top tap[expr {$count - 1}]
    set pins [list vdd vss gp gc]
    for {set index 0} {$index < $count} {incr index} {
        lappend pins tap$index
    }
    for {set index 0} {$index < $count} {incr index} {
        lappend pins well$index
    }
    set lines [list "* distributor, written by ragbias distributor size" ".subckt distributor [join $pins]" "* legs into the top tap"]
    foreach gate {gp gc} {
        for {set index 0} {$index < [dict get $plan legs $gate]} {incr index} {
            lappend lines [format "XL%s%d %s %s vdd vdd %s w=%g l=%g" $gate $index $top $gate $pfet $unit_w $unit_l]
        }
    }
    lappend lines "* ladder, from the bottom tap down to vss and between taps"
    set below vss
    set index 0
    foreach length [dict get $plan strips_um] {
        lappend lines [format "XR%d tap%d %s vss %s w=%g l=%.3f" $index $index $below $resistor $strip_width $length]
        set below tap$index
        incr index
    }
    set dummy [tcl::mathfunc::max {*}[dict get $plan strips_um]]
    lappend lines "* a dummy strip at each end of the ladder's row, tied to vss"
    foreach index {0 1} {
        lappend lines [format "XRd%d vss vss vss %s w=%g l=%.3f" $index $resistor $strip_width $dummy]
    }
    lappend lines "* feeds and bypasses of the wells"
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [format "XF%d tap%d well%d vss %s w=%g l=%.3f" $index $index $index $resistor $strip_width [dict get $plan feed_um]]
        lappend lines [format "XC%d well%d vss %s w=%.2f l=%.2f" $index $index $capacitor [dict get $plan bypass_side_um] [dict get $plan bypass_side_um]]
    }
    lappend lines .ends
    return [join $lines \n]
}

proc ragbias::distributor::main {arguments} {
    variable kit_parts
    variable reference_cells
    variable temps
    variable probe_lengths
    variable feed
    variable strip_width
    variable bypass_ratio
    variable bypass_step
    variable mim_sides
    variable mim_frequency
    variable headroom_loss
    variable low_supply
    variable headroom_margin
    variable current_window
    variable cv_sweep
    variable cv_frequency
    set command "distributor size"
    set settings [ragbias::record::settings]
    set options [ragbias::options $command $arguments $settings]
    set count [ragbias::positive_integer $command -varactors [dict get $options varactors]]
    set device [dict get $options device]
    if {$device eq ""} {
        ragbias::fail "$command: -device D is required"
    }
    if {[dict get $options center] eq ""} {
        ragbias::fail "$command: -center V is required"
    }
    set center [ragbias::positive $command -center [dict get $options center]]
    set per_varactor [ragbias::positive $command -ivaractor [dict get $options ivaractor]]
    set units [ragbias::positive_integer $command -units [dict get $options units]]
    set corner [dict get $options corner]
    set keep [dict get $options keep]
    if {$keep ni {0 1}} {
        ragbias::fail "$command: -keep must be 0 or 1, not '$keep'"
    }
    set unit [dict get $options unit]
    if {![regexp {^([0-9.]+)x([0-9.]+)$} $unit -> width length] || ![string is double -strict $width] || ![string is double -strict $length]} {
        ragbias::fail "$command: -unit must be WxL in um, such as 5x0.5, not '$unit'"
    }
    set unit [format %gx%g $width $length]
    set row_cell [dict get $options row]
    set started [clock milliseconds]
    set ragbias::spice::seconds 0.0
    set ragbias::spice::runs 0

    # Find the varactor and its fit
    set kit [ragbias::card::load $corner]
    ragbias::card::corner_device $kit $device
    set records [dict get $settings records]
    set record_path [file join $records [ragbias::record::name $device $unit $corner].json]
    if {![file isfile $record_path]} {
        ragbias::fail "$command: no varactor record $record_path, which 'bin/ragbias varactor fit -device $device -w $width -l $length -corner $corner' writes"
    }
    set varactor [ragbias::record::load $record_path]
    ragbias::record::require $varactor $record_path {kind device c0_f c1_f v0_v v1_v cmax_f} $command
    if {[dict get $varactor kind] ne "varactor" || [dict get $varactor device] ne $device} {
        ragbias::fail "$command: $record_path is not a varactor record of $device"
    }
    if {[dict get $options step] eq ""} {
        set step [expr {2 * [dict get $varactor v1_v]}]
        set step_source "twice the fitted V1"
    } else {
        set step [ragbias::positive $command -step [dict get $options step]]
        set step_source "given"
    }
    set taps [targets $count $center $step]
    set top [lindex $taps end]
    if {[lindex $taps 0] <= 0} {
        ragbias::fail "$command: the lowest tap would be at [format %.4g [lindex $taps 0]] V, at or below vss"
    }
    if {$top >= $low_supply} {
        ragbias::fail "$command: the top tap of [format %.4g $top] V lies above the lowest supply of [format %g $low_supply] V"
    }
    set current [expr {$count * $per_varactor}]
    ragbias::say $command "$count varactors of $units x $device $unit, taps [join [lmap tap $taps {format %.4g $tap}] {, }] V (step [format %.4g $step] V, $step_source), ladder [format %.4g [expr {$current * 1e6}]] uA"
    foreach cell $reference_cells {
        if {![file isfile $cell]} {
            ragbias::fail "$command: no $cell, the reference's schematic that the legs copy"
        }
    }
    set cells [lmap cell $reference_cells {file normalize $cell}]
    set unit [reference_unit [lindex $reference_cells 0]]
    lassign $unit unit_w unit_l
    set includes {}
    foreach part $kit_parts {
        foreach line [ragbias::card::includes $kit $part] {
            if {$line ni $includes} {
                lappend includes $line
            }
        }
    }

    # Simulate the reference's units and the strips, a run folder each
    set job [file join build runs distributor-[pid]-$corner]
    file delete -force $job
    set figures [dict create]
    foreach temp $temps {
        set folder [file join $job reference_$temp]
        ragbias::say $command "reference units at [format %g $temp] C in $folder"
        ragbias::spice::run $command $folder reference [reference_deck $includes $cells $unit $temp $top] {reference.txt}
        set row [lindex [ragbias::spice::table $command [file join $folder reference.txt] 13] 0]
        lassign [lrange $row 1 end] p_top p_deep c_top c_deep supply_typ lp_top lp_deep lc_top lc_deep supply_low strip_short strip_long
        foreach value [list $p_top $c_top $p_deep $lp_deep $lc_deep] {
            if {$value <= 0} {
                ragbias::fail "$command: the reference gives no unit current at [format %g $temp] C, see [file join $folder reference.log]"
            }
        }
        set loss [expr {max(1 - $lp_top / $lp_deep, 1 - $lc_top / $lc_deep)}]
        dict set figures $temp [dict create ip $p_top ic $c_top supply [expr {$supply_typ - $p_top - $p_deep - $c_top - $c_deep}] \
            loss $loss short [expr {1.0 / $strip_short}] long [expr {1.0 / $strip_long}]]
    }
    set worst_loss [tcl::mathfunc::max {*}[lmap temp $temps {dict get $figures $temp loss}]]
    if {$worst_loss > $headroom_loss} {
        ragbias::fail "$command: the top tap of [format %.4g $top] V leaves the legs too little headroom at [format %g $low_supply] V: a unit gives [format %.2f [expr {100 * $worst_loss}]]% less current there than [format %g $headroom_margin] V deeper in saturation"
    }

    # Weigh the legs for flat taps
    set nominal 27
    set long_nominal [dict get $figures $nominal long]
    set table {}
    foreach temp $temps {
        dict set table $temp [list [dict get $figures $temp ip] [dict get $figures $temp ic] [expr {[dict get $figures $temp long] / $long_nominal}]]
    }
    if {[catch {legs $table $current $current_window} legs]} {
        ragbias::fail "$command: $legs"
    }
    set ladder [dict get $legs current]

    # Cut the ladder's strips and the feeds from the sheet and end terms at 27 C
    set sheet [line {*}[lindex $probe_lengths 0] [dict get $figures $nominal short] {*}[lindex $probe_lengths 1] [dict get $figures $nominal long]]
    lassign $sheet per_um ends
    set strips {}
    set ohms {}
    set below 0.0
    foreach tap $taps {
        set ohm [expr {($tap - $below) / $ladder}]
        if {[catch {strip $ohm $sheet} strip_length]} {
            ragbias::fail "$command: a ladder strip of $strip_length"
        }
        lappend ohms $ohm
        lappend strips $strip_length
        set below $tap
    }
    if {[catch {strip $feed $sheet} feed_length]} {
        ragbias::fail "$command: the feed of $feed_length"
    }
    set worst_ends [tcl::mathfunc::max {*}[lmap ohm $ohms {expr {$ends / $ohm}}]]

    # Size the bypasses
    ragbias::say $command "MIM capacitors in [file join $job mim]"
    ragbias::spice::run $command [file join $job mim] mim [mim_deck [ragbias::card::includes $kit [lindex $kit_parts 3]]] {mim.txt}
    set row [lindex [ragbias::spice::table $command [file join $job mim mim.txt] 5] 0]
    set caps {}
    foreach {real imaginary} [lrange $row 1 end] {
        lappend caps [expr {abs($imaginary) / (2 * acos(-1) * $mim_frequency)}]
    }
    lassign $mim_sides small large
    lassign $caps c_small c_large
    set area [expr {($c_large / (4 * $large) - $c_small / (4 * $small)) / ($large / 4.0 - $small / 4.0)}]
    set perimeter [expr {($c_small - $area * $small ** 2) / (4 * $small)}]
    set varactor_cmax [expr {$units * [dict get $varactor cmax_f]}]
    set bypass [expr {ceil($bypass_ratio * $varactor_cmax / $bypass_step - 1e-9) * $bypass_step}]
    set side [expr {ceil(100 * [mim_side $bypass $area $perimeter]) / 100.0}]

    # Predict the taps and currents over temperature
    set predicted [dict create]
    set base [expr {[dict get $legs gp] * [lindex [dict get $table $nominal] 0] * [lindex [dict get $table $nominal] 2] \
        + [dict get $legs gc] * [lindex [dict get $table $nominal] 1] * [lindex [dict get $table $nominal] 2]}]
    foreach temp $temps {
        lassign [dict get $table $temp] ip ic r
        set scale [expr {([dict get $legs gp] * $ip + [dict get $legs gc] * $ic) * $r / $base}]
        dict set predicted $temp taps [lmap tap $taps {expr {$tap * $scale}}]
        dict set predicted $temp ladder [expr {[dict get $legs gp] * $ip + [dict get $legs gc] * $ic}]
        dict set predicted $temp supply [expr {[dict get $figures $temp supply] + [dict get $predicted $temp ladder]}]
    }

    # What each drawn device of the row adds on rf, from Magic's extraction of the row's cell
    set row {0.0 0.0}
    if {$row_cell ne ""} {
        ragbias::say $command "the row's cell $row_cell in [file join $job row]"
        set row [row_load $command $row_cell [file join $job row]]
    }
    lassign $row rf_vss rf_well

    # Predict the composite C-V that the cv bench measures, from the fit at the taps of 27 C, the drawn bypass and the row
    set fitted [lmap key {c0_f c1_f v0_v v1_v} {dict get $varactor $key}]
    set drawn_bypass [expr {$area * $side ** 2 + 4 * $perimeter * $side}]
    set curve [composite $fitted $units [dict get $predicted $nominal taps] $ohms $feed $drawn_bypass $cv_frequency [sweep_volts $cv_sweep] $row]
    lassign $curve curve_volts curve_block curve_bank
    set bank_well [expr {[tcl::mathop::+ {*}[dict get $predicted $nominal taps]] / double($count)}]
    if {[catch {ragbias::cv::figures {*}$curve} cv_figures]} {
        ragbias::fail "$command: the predicted composite C-V has no $cv_figures"
    }

    # Write the netlist and the record
    set plan [dict create taps $taps unit $unit legs $legs strips_um $strips feed_um $feed_length bypass_side_um $side]
    set netlist_path [file join build netlist distributor.spice]
    file mkdir [file dirname $netlist_path]
    set temporary_netlist $netlist_path.[pid]
    set handle [open $temporary_netlist w]
    puts $handle [netlist $plan]
    close $handle
    set over_temps {}
    foreach temp $temps {
        lappend over_temps [json::write object \
            temp_c [ragbias::record::number $temp] \
            taps_v [ragbias::record::numbers [dict get $predicted $temp taps]] \
            {*}[ragbias::record::figures [list ladder_a [dict get $predicted $temp ladder] supply_a [dict get $predicted $temp supply] \
                gp_unit_a [dict get $figures $temp ip] gc_unit_a [dict get $figures $temp ic] strip_ratio [lindex [dict get $table $temp] 2] \
                headroom_loss [dict get $figures $temp loss]]]]
    }
    set text [json::write object \
        {*}[ragbias::record::words [list kind distributor device $device unit $unit corner $corner varactor_record $record_path netlist $netlist_path]] \
        {*}[ragbias::record::figures [list varactors $count units $units center_v $center step_v $step ladder_target_a $current \
            ladder_a $ladder gp_units [dict get $legs gp] gc_units [dict get $legs gc] flat_drift [dict get $legs drift] \
            unit_w_um [lindex $unit 0] unit_l_um [lindex $unit 1] \
            strip_width_um $strip_width sheet_ohm_per_um $per_um strip_ends_ohm $ends strip_ends_share $worst_ends \
            feed_ohm $feed feed_um $feed_length varactor_cmax_f $varactor_cmax bypass_f $bypass bypass_side_um $side \
            mim_area_f_per_um2 $area mim_perimeter_f_per_um $perimeter]] \
        targets_v [ragbias::record::numbers $taps] \
        strips_ohm [ragbias::record::numbers $ohms] \
        strips_um [ragbias::record::numbers $strips] \
        predicted [json::write array {*}$over_temps] \
        row_cell [ragbias::record::text $row_cell] \
        {*}[ragbias::record::figures [list row_rf_vss_f $rf_vss row_rf_well_f $rf_well]] \
        {*}[ragbias::record::figures [list cv_frequency_hz $cv_frequency bypass_drawn_f $drawn_bypass bank_well_v $bank_well \
            cv_width_ratio [dict get $cv_figures width_ratio] cv_slope_ratio [dict get $cv_figures slope_ratio] cv_dip [dict get $cv_figures dip]]] \
        cv [json::write object volts_v [ragbias::record::numbers $curve_volts] block_f [ragbias::record::numbers $curve_block] \
            bank_f [ragbias::record::numbers $curve_bank]]]
    set record_out [file join $records distributor.json]
    set temporary [ragbias::record::write $record_out $text]

    # Table
    puts [format "  %-22s %s" legs "[dict get $legs gp] units on gp, [dict get $legs gc] on gc ([format %.3f [dict get $legs real_gp]] and [format %.3f [dict get $legs real_gc]] for a flat sum), [format %g/%g $unit_w $unit_l] um each"]
    puts [format "  %-22s %.4f uA at 27 C" "ladder current" [expr {$ladder * 1e6}]]
    for {set index 0} {$index < $count} {incr index} {
        puts [format "  %-22s %.4f V, strip %.3f kohm, %.3f um" tap$index [lindex $taps $index] \
            [expr {[lindex $ohms $index] / 1e3}] [lindex $strips $index]]
    }
    puts [format "  %-22s %.3f um for %.0f ohm" feed $feed_length $feed]
    puts [format "  %-22s %.2f pF, %.2f um square" bypass [expr {$bypass * 1e12}] $side]
    foreach temp $temps {
        puts [format "  %-22s %s V, ladder %.3f uA, supply %.3f uA" "predicted at [format %g $temp] C" \
            [join [lmap tap [dict get $predicted $temp taps] {format %.4f $tap}] {, }] \
            [expr {[dict get $predicted $temp ladder] * 1e6}] [expr {[dict get $predicted $temp supply] * 1e6}]]
    }
    if {$row_cell ne ""} {
        puts [format "  %-22s %.3f fF to vss and %.3f fF to its well on rf, a device" "row's cell" [expr {$rf_vss * 1e15}] [expr {$rf_well * 1e15}]]
    } else {
        puts [format "  %-22s %s" "row's cell" "none given, so rf carries the varactors alone"]
    }
    puts [format "  %-22s width %.3f, steepest slope %.3f of a bank at %.4f V, dip %.3f, at %g MHz" "predicted C-V" \
        [dict get $cv_figures width_ratio] [dict get $cv_figures slope_ratio] $bank_well [dict get $cv_figures dip] [expr {$cv_frequency / 1e6}]]
    ragbias::say $command [format "the ends are at most %.2f%% of a strip, the leg counts leave a drift of %.2f%% over temperature" \
        [expr {100 * $worst_ends}] [expr {100 * [dict get $legs drift]}]]

    file rename -force $temporary_netlist $netlist_path
    file rename -force $temporary $record_out
    ragbias::spice::release $command $job $keep
    ragbias::say $command "wrote $netlist_path and $record_out"
    set total [expr {([clock milliseconds] - $started) / 1000.0}]
    ragbias::say $command [format "%d ngspice runs took %.2f s of %.2f s" $ragbias::spice::runs $ragbias::spice::seconds $total]
}
