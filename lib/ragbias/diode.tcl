# ragbias diode extract
foreach part {card unit fit spice record} {
    source [file join $::ragbias::library $part.tcl]
}

namespace eval ragbias::diode {
    # Test structure around the unit, removed again by de-embedding
    variable probe_res 1.0
    variable pad_cap 5e-15

    # Frequencies of the one-port and the C-V sweep, Hz
    variable frequency 10e9
    variable cv_frequency 1e6

    # Reverse C-V step, V
    variable cv_step 0.05

    # Forward sweep, V
    variable forward {0 1.0 0.005}

    # Junction gmin of the tool's runs
    variable gmin 1e-18
}

# Deck head shared by the runs
proc ragbias::diode::head {title includes temp} {
    variable gmin
    return [concat [list "* $title"] $includes [list ".option gmin=$gmin klu" ".temp $temp"]]
}

proc ragbias::diode::control {} {
    return [list .control "set wr_singlescale" "set wr_vecnames" "option numdgt=15"]
}

# Forward sweep of the unit's junction behind the series resistance of its one-port
proc ragbias::diode::dc_deck {includes temp device area perimeter element rs {settings rs_int=0}} {
    variable forward
    lassign $forward low high step
    set probe "@d.xunit.$element\[id\]"
    set lines [head "ragbias diode extract: forward sweep of one unit" $includes $temp]
    lappend lines "Vport port 0 0" [format "Rseries port junction %.6g" $rs]
    lappend lines [string trimright [format "Xunit junction 0 %s area=%.6g perim=%.6g %s" $device $area $perimeter $settings]]
    lappend lines ".save $probe"
    lappend lines {*}[control]
    lappend lines "dc Vport $low $high $step" "wrdata dc.txt $probe"
    return [concat $lines [ragbias::spice::finish]]
}

# Reverse C-V sweep, one biased copy of the diode a point, for each junction of a list of {area perimeter}
proc ragbias::diode::cv_deck {includes temp device junctions reverses {settings rs_int=0}} {
    variable cv_frequency
    set lines [head "ragbias diode extract: reverse C-V sweep of the unit and its strip" $includes $temp]
    set currents {}
    set index 0
    foreach junction $junctions {
        lassign $junction area perimeter
        foreach reverse $reverses {
            lappend lines [format "Vbias%d bias%d 0 dc %.6g ac 1" $index $index [expr {-$reverse}]]
            lappend lines [string trimright [format "Xdiode%d bias%d 0 %s area=%.6g perim=%.6g %s" $index $index $device $area $perimeter $settings]]
            lappend currents "i(Vbias$index)"
            incr index
        }
    }
    lappend lines {*}[control]
    lappend lines "ac lin 1 $cv_frequency $cv_frequency" "wrdata cv.txt [join $currents]"
    return [concat $lines [ragbias::spice::finish]]
}

# One-port of the unit in its test structure, with the open and short structures
proc ragbias::diode::ac_deck {includes temp network} {
    variable probe_res
    variable pad_cap
    variable frequency
    set lines [head "ragbias diode extract: one-port of one unit, open and short" $includes $temp]
    lappend lines $network
    foreach structure {diode open short} {
        set tag [string index $structure 0]
        lappend lines "V$tag probe_$tag 0 dc 0 ac 1"
        lappend lines "Rprobe_$tag probe_$tag pad_$tag $probe_res"
        lappend lines "Cpad_$tag pad_$tag 0 $pad_cap"
    }
    lappend lines "Xunit pad_d 0 ragbias_unit" "Vshort pad_s 0 0"
    lappend lines {*}[control]
    lappend lines "ac lin 1 $frequency $frequency" "wrdata ac.txt i(Vd) i(Vo) i(Vs)"
    return [concat $lines [ragbias::spice::finish]]
}

# Rs and Cj0 from the three one-ports
proc ragbias::diode::one_port {row} {
    variable frequency
    set impedances {}
    foreach {real imaginary} [lrange $row 1 end] {
        lappend impedances [ragbias::fit::cinv [list [expr {-$real}] [expr {-$imaginary}]]]
    }
    lassign $impedances diode open short
    return [ragbias::fit::deembed $frequency $diode $open $short]
}

# Junction of the same area as a unit, drawn as a strip a quarter of the unit's shorter side wide,
# so that its perimeter separates from its area
proc ragbias::diode::strip {width length} {
    set narrow [expr {min($width, $length) / 4.0}]
    set long [expr {$width * $length / $narrow}]
    return [list [expr {$width * $length}] [expr {2 * ($narrow + $long)}]]
}

# Bottom and sidewall capacitance at each bias from two junctions of unequal perimeter:
# C = a Ca + p Cs, solved for Ca per um2 and Cs per um
proc ragbias::diode::separate {first second} {
    lassign $first area1 perimeter1 capacitances1
    lassign $second area2 perimeter2 capacitances2
    if {[llength $capacitances1] != [llength $capacitances2]} {
        ragbias::fail "the two C-V sweeps hold [llength $capacitances1] and [llength $capacitances2] points"
    }
    set determinant [expr {double($area1) * $perimeter2 - double($area2) * $perimeter1}]
    if {abs($determinant) < 1e-3 * $area1 * $perimeter1} {
        ragbias::fail "two junctions of the same perimeter over area cannot separate the bottom from the sidewall"
    }
    set bottom {}
    set sidewall {}
    foreach c1 $capacitances1 c2 $capacitances2 {
        lappend bottom [expr {($perimeter2 * $c1 - $perimeter1 * $c2) / $determinant}]
        lappend sidewall [expr {($area1 * $c2 - $area2 * $c1) / $determinant}]
    }
    return [list $bottom $sidewall]
}

# Cut-off frequencies
proc ragbias::diode::fco {rs cj0} {
    set pi [expr {acos(-1)}]
    return [expr {1.0 / (2 * $pi * $rs * $cj0)}]
}

proc ragbias::diode::fcd {rs junction vr} {
    set pi [expr {acos(-1)}]
    set smin [expr {1.0 / [ragbias::fit::capacitance $junction 0.0]}]
    set smax [expr {1.0 / [ragbias::fit::capacitance $junction $vr]}]
    return [list [expr {($smax - $smin) / (2 * $pi * $rs)}] $smin $smax]
}

# Command line of ragbias diode extract
proc ragbias::diode::main {arguments} {
    variable frequency
    set command "diode extract"
    set settings [ragbias::record::settings]
    set options [ragbias::options $command $arguments $settings]
    set device [dict get $options device]
    if {$device eq ""} {
        ragbias::fail "$command: -device D is required"
    }
    lassign [ragbias::unit::size $command [dict get $options unit]] width length
    set vr [ragbias::number $command -vr [dict get $options vr]]
    if {$vr <= 0} {
        ragbias::fail "$command: -vr must be above zero, not '[dict get $options vr]'"
    }
    set corner [dict get $options corner]
    set keep [dict get $options keep]
    if {$keep ni {0 1}} {
        ragbias::fail "$command: -keep must be 0 or 1, not '$keep'"
    }
    set unit [ragbias::unit::tag $width $length]
    set started [clock milliseconds]
    set ragbias::spice::seconds 0.0
    set ragbias::spice::runs 0

    # Read the kit's cards
    set kit [ragbias::card::load $corner]
    set geometry [ragbias::unit::geometry $width $length]
    set area [dict get $geometry area]
    set perimeter [dict get $geometry perimeter]
    set card [ragbias::card::diode $kit $device $area $perimeter]
    set temp [dict get $options temp]
    if {$temp eq ""} {
        set temp [dict get $card tref]
    } else {
        set temp [ragbias::number $command -temp $temp]
        set card [ragbias::card::diode $kit $device $area $perimeter $temp]
    }
    set shared [ragbias::unit::shared $device]
    set sheets [ragbias::card::resistance $kit $temp]
    set includes [ragbias::card::includes $kit $device]
    lassign [ragbias::card::series_free $kit $device] model copy instance
    set network [ragbias::unit::network $device $geometry $sheets ragbias_unit $instance $model]
    if {$copy ne ""} {
        set network "$copy\n$network"
    }
    ragbias::say $command "$device, unit $width x $length um, corner $corner, [format %g $temp] C"
    if {$shared ne ""} {
        ragbias::say $command $shared
    }
    if {$copy ne ""} {
        ragbias::say $command "$device fixes a series resistance of nano-ohms inside its model card, so the runs take a copy of its subcircuit with rs = 0 ($model)"
    }
    ragbias::say $command "access: [dict get $geometry island_contacts] island and [dict get $geometry ring_contacts] ring contacts"

    # Simulate, a run folder each
    set job [file join build runs diode-[pid]-$corner-$unit]
    file delete -force $job
    ragbias::say $command "one-port at [format %g [expr {$frequency / 1e9}]] GHz in [file join $job ac]"
    ragbias::spice::run $command [file join $job ac] ac [ac_deck $includes $temp $network] {ac.txt}
    set rows [ragbias::spice::table $command [file join $job ac ac.txt] 7]
    set port [one_port [lindex $rows 0]]
    set rs [dict get $port rs]
    set cj0 [dict get $port cj]
    if {$rs <= 0 || $cj0 <= 0} {
        ragbias::fail "$command: the one-port gives Rs [format %.4g $rs] ohm and Cj0 [format %.4g $cj0] F, see [file join $job ac ac.log]"
    }
    ragbias::say $command "forward sweep in [file join $job dc]"
    ragbias::spice::run $command [file join $job dc] dc [dc_deck [concat $includes [list $copy]] $temp $model $area $perimeter [dict get $card element] $rs $instance] {dc.txt}
    set reverses [reverse_points $vr]
    set junctions [list [list $area $perimeter] [strip $width $length]]
    ragbias::say $command "reverse C-V sweep to $vr V of the unit and of a strip of its area, [format %g [lindex $junctions 1 1]] um around, in [file join $job cv]"
    ragbias::spice::run $command [file join $job cv] cv [cv_deck [concat $includes [list $copy]] $temp $model $junctions $reverses $instance] {cv.txt}

    # Fit the forward sweep
    set rows [lrange [ragbias::spice::table $command [file join $job dc dc.txt] 2] 1 end]
    set volts [lmap row $rows {lindex $row 0}]
    set currents [lmap row $rows {lindex $row 1}]
    set forward [ragbias::fit::forward $volts $currents $temp]

    # Fit the junction law
    set count [llength $reverses]
    set rows [ragbias::spice::table $command [file join $job cv cv.txt] [expr {1 + 4 * $count}]]
    set pi [expr {acos(-1)}]
    set all {}
    foreach {real imaginary} [lrange [lindex $rows 0] 1 end] {
        lappend all [expr {-$imaginary / (2 * $pi * $ragbias::diode::cv_frequency)}]
    }
    set capacitances [lrange $all 0 $count-1]
    set junction [ragbias::fit::junction $reverses $capacitances]

    # Fit the bottom and the sidewall apart
    lassign [separate [list $area $perimeter $capacitances] [concat [lindex $junctions 1] [list [lrange $all $count end]]]] per_area per_edge
    set bottom [ragbias::fit::junction $reverses $per_area]
    set sidewall [ragbias::fit::junction $reverses $per_edge]

    set cutoff [fco $rs $cj0]
    lassign [fcd $rs $junction $vr] dynamic smin smax

    # Table
    set rows [list \
        [list Is [format %.4e [dict get $forward is]] [format %.4e [dict get $card is]] A] \
        [list n [format %.4f [dict get $forward n]] [format %.4f [dict get $card n]] ""] \
        [list Cj0 [format %.4f [expr {$cj0 * 1e15}]] [format %.4f [expr {[dict get $card cj0] * 1e15}]] fF] \
        [list Cj [format %.4f [expr {[dict get $junction cj] * 1e15}]] "" fF] \
        [list mj [format %.4f [dict get $junction mj]] "" ""] \
        [list Vbi [format %.4f [dict get $junction vbi]] "" V] \
        [list Cp [format %.4f [expr {[dict get $junction cp] * 1e15}]] "" fF] \
        [list "mj bottom" [format %.4f [dict get $bottom mj]] [format %.4f [dict get $card mj]] ""] \
        [list "mj side" [format %.4f [dict get $sidewall mj]] [format %.4f [dict get $card mjsw]] ""] \
        [list Rs [format %.2f $rs] "" ohm] \
        [list fco [format %.4f [expr {$cutoff / 1e12}]] "" THz] \
        [list fcd [format %.4f [expr {$dynamic / 1e12}]] "" THz]]
    puts [format "  %-9s %12s %12s  %s" figure extracted "kit card" unit]
    foreach row $rows {
        puts [format "  %-9s %12s %12s  %s" {*}$row]
    }
    lassign [dict get $forward window] first last
    ragbias::say $command "forward window [format %.3f $first] to [format %.3f $last] V, [dict get $forward points] points"

    # Record, written under temporary names first
    set settings_records [dict get $settings records]
    set name [ragbias::record::name $device $unit $corner]
    set record_path [file join $settings_records $name.json]
    set network_path [file join $settings_records $name.spice]
    file mkdir $settings_records
    set handle [open $network_path.tmp w]
    puts $handle "* ragbias_unit: $device access network, generated by ragbias $command"
    puts $handle $network
    close $handle
    set text [json::write object \
        {*}[ragbias::record::words [list kind unit device $device unit $unit corner $corner]] \
        {*}[ragbias::record::figures [list width_um $width length_um $length temp_c $temp vr_v $vr \
            is_a [dict get $forward is] n [dict get $forward n]]] \
        window_v [ragbias::record::numbers [dict get $forward window]] \
        {*}[ragbias::record::figures [list cj0_f $cj0 cj_f [dict get $junction cj] mj [dict get $junction mj] \
            vbi_v [dict get $junction vbi] cp_f [dict get $junction cp] rs_ohm $rs fco_hz $cutoff fcd_hz $dynamic \
            smin_per_f $smin smax_per_f $smax frequency_hz $frequency]] \
        bottom [json::write object {*}[ragbias::record::figures [list cj_f_per_um2 [dict get $bottom cj] mj [dict get $bottom mj] \
            vbi_v [dict get $bottom vbi]]]] \
        sidewall [json::write object {*}[ragbias::record::figures [list cj_f_per_um [dict get $sidewall cj] mj [dict get $sidewall mj] \
            vbi_v [dict get $sidewall vbi]]]] \
        network [ragbias::record::text [file tail $network_path]] \
        card [json::write object {*}[ragbias::record::figures [list is_a [dict get $card is] n [dict get $card n] \
            cj0_f [dict get $card cj0] mj [dict get $card mj] mjsw [dict get $card mjsw]]]] \
        access [json::write object {*}[ragbias::record::figures [dict filter $geometry key *_contacts *_mcons]]]]
    set temporary [ragbias::record::write $record_path $text]
    file rename -force $network_path.tmp $network_path
    file rename -force $temporary $record_path
    ragbias::spice::release $command $job $keep
    ragbias::say $command "wrote $record_path"

    set total [expr {([clock milliseconds] - $started) / 1000.0}]
    ragbias::say $command [format "%d ngspice runs took %.2f s of %.2f s" $ragbias::spice::runs $ragbias::spice::seconds $total]
}

# Reverse biases from zero to -vr
proc ragbias::diode::reverse_points {vr} {
    variable cv_step
    set count [expr {int(round($vr / $cv_step))}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [expr {$vr * $index / $count}]
    }
    return $points
}
