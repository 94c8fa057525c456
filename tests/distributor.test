# distributor size tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias distributor.tcl]

set hvt sky130_fd_pr__cap_var_hvt

# Targets and strips
test distributor-1.1 {four taps are centred on the centre, a step apart} -body {
    lmap tap [ragbias::distributor::targets 4 1.2 0.55] {format %.4f $tap}
} -result {0.3750 0.9250 1.4750 2.0250}

test distributor-1.2 {one tap sits on the centre} -body {
    ragbias::distributor::targets 1 1.2 0.55
} -result {1.2}

test distributor-1.3 {a strip's length comes from its sheet and end terms} -body {
    format %.4f [ragbias::distributor::strip 1200.0 {226.0 300.0}]
} -result {3.9823}

test distributor-1.4 {a resistance below the strip's ends fails} -body {
    user_error {ragbias::distributor::strip 250.0 {226.0 300.0}}
} -result {250 ohm is below the ends of a strip (300 ohm)}

test distributor-1.5 {the sheet term is the slope between two strips} -body {
    lmap value [ragbias::distributor::line 10 2560.0 120 27420.0] {format %.3f $value}
} -result {226.000 300.000}

test distributor-1.6 {two strips of one length fail} -body {
    user_error {ragbias::distributor::line 10 2560.0 10 2570.0}
} -result {two strips of the same length give no sheet resistance}

test distributor-1.7 {a square MIM's side against a hand calculation} -body {
    # 2 fF/um2 and no perimeter give 1 pF on 22.36 um; 0.1 fF/um of perimeter takes it to 22.26 um
    list [format %.2f [ragbias::distributor::mim_side 1e-12 2e-15 0]] [format %.2f [ragbias::distributor::mim_side 1e-12 2e-15 0.1e-15]]
} -result {22.36 22.26}

# Weighing the legs
proc units {ip_cold ip ip_hot ic_cold ic ic_hot} {
    dict create -40 [list $ip_cold $ic_cold 1.0] 27 [list $ip $ic 1.0] 125 [list $ip_hot $ic_hot 1.0]
}

test distributor-2.1 {equal and opposite drifts take equal counts} -body {
    set legs [ragbias::distributor::legs [units 0.9e-6 1e-6 1.1e-6 1.1e-6 1e-6 0.9e-6] 10e-6 0.15]
    list [dict get $legs gp] [dict get $legs gc] [format %.4f [dict get $legs drift]] [format %.3g [dict get $legs current]]
} -result {5 5 0.0000 1e-05}

test distributor-2.2 {a steeper PTAT unit takes fewer of them, in either order of the units} -body {
    set a [ragbias::distributor::legs [units 0.8e-6 1e-6 1.2e-6 1.1e-6 1e-6 0.9e-6] 9e-6 0.15]
    set b [ragbias::distributor::legs [units 0.9e-6 1e-6 1.1e-6 1.2e-6 1e-6 0.8e-6] 9e-6 0.15]
    list [dict get $a gp] [dict get $a gc] [dict get $b gp] [dict get $b gc]
} -result {3 6 6 3}

test distributor-2.3 {units that drift the same way fail} -body {
    user_error {ragbias::distributor::legs [units 0.9e-6 1e-6 1.1e-6 0.95e-6 1e-6 1.05e-6] 10e-6 0.15}
} -result {the reference's gp and gc units do not move apart over temperature, so no sum of them is flat}

test distributor-2.4 {a current that no count reaches fails} -body {
    user_error {ragbias::distributor::legs [units 0.9e-6 40e-6 1.1e-6 1.1e-6 40e-6 0.9e-6] 10e-6 0.15}
} -result {no whole count of leg units comes within 15% of 10 uA}

# The netlist
test distributor-3.1 {the netlist has a leg a unit, a strip a tap, a dummy strip at each end and a feed and bypass a well} -body {
    set plan [dict create taps {0.375 0.925} unit {2.0 20.0} legs {gp 2 gc 3} strips_um {140.15 206.117} feed_um 4.004 bypass_side_um 22.22]
    set text [ragbias::distributor::netlist $plan]
    list [lindex [regexp -line -inline {^\.subckt .*$} $text] 0] [regexp -all -line {^XLgp\d+ tap1 gp vdd vdd \S+ w=2 l=20$} $text] [regexp -all -line {^XLgc} $text] \
        [regexp -all -line -inline {^XR.*$} $text] [regexp -all -line {^XF} $text] [regexp -all -line {^XC} $text]
} -result {{.subckt distributor vdd vss gp gc tap0 tap1 well0 well1} 2 3 {{XR0 tap0 vss vss sky130_fd_pr__res_high_po w=1.41 l=140.150} {XR1 tap1 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=206.117} {XRd0 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=206.117} {XRd1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=206.117}} 2 2}

# The legs' unit, read from the reference's schematic
set cases [file join $root tests cases distributor]

test distributor-3.2 {the unit is the reference's PMOS device on gp and gc} -body {
    ragbias::distributor::reference_unit [file join $root netlist reference.spice]
} -result {2.0 20.0}

test distributor-3.3 {units of two sizes fail} -body {
    user_error {ragbias::distributor::reference_unit [file join $cases two_units.spice]}
} -match glob -result {*/two_units.spice holds 2 sizes of sky130_fd_pr__pfet_g5v0d10v5 on gp and gc, not one unit}

test distributor-3.4 {a schematic without a unit fails} -body {
    user_error {ragbias::distributor::reference_unit [file join $cases no_unit.spice]}
} -match glob -result {*/no_unit.spice holds 0 sizes of sky130_fd_pr__pfet_g5v0d10v5 on gp and gc, not one unit}

test distributor-3.5 {a garbled size fails} -body {
    user_error {ragbias::distributor::reference_unit [file join $cases garbled_unit.spice]}
} -match glob -result {*/garbled_unit.spice: cannot read the PMOS unit w=2x l=20}

# The command's input
foreach {name arguments message} [list \
    4.1 [list -varactors 0 -device $hvt -center 1.2] {distributor size: -varactors must be a positive integer, not '0'} \
    4.2 [list -varactors 4 -device $hvt] {distributor size: -center V is required} \
    4.3 [list -varactors 4 -device $hvt -center x1] {distributor size: -center must be a number such as 2m or 2e-3, not 'x1'} \
    4.4 [list -varactors 4 -device $hvt -center 1.2 -ivaractor -3u] {distributor size: -ivaractor must be above zero, not '-3u'} \
    4.5 [list -varactors 4 -device $hvt -center 0.5 -step 0.55] {distributor size: the lowest tap would be at -0.325 V, at or below vss} \
    4.6 [list -varactors 4 -device $hvt -center 2.5 -step 0.55] {distributor size: the top tap of 3.325 V lies above the lowest supply of 3 V} \
    4.7 [list -varactors 4 -device nokit -center 1.2] {ragbias: unknown device nokit (no such subcircuit in the files of the tt corner of the kit's library)} \
    4.8 [list -varactors 4 -device $hvt -center 1.2 -unit 7x0.5] "distributor size: no varactor record build/records/$hvt-7x0.5-tt.json, which 'bin/ragbias varactor fit -device $hvt -w 7 -l 0.5 -corner tt' writes" \
    4.9 [list -varactors 4 -device $hvt -center 1.2 -unit 7by0.5] {distributor size: -unit must be WxL in um, such as 5x0.5, not '7by0.5'} \
] {
    test distributor-$name "bad input gets one line: $message" -body {
        lassign [ragbias_run $root [concat {distributor size} $arguments]] code output
        list $code [last_line $output]
    } -result [list 1 [regsub {^(?!ragbias: )} $message {ragbias: }]]
}

test distributor-4.10 {a top tap that leaves the legs too little headroom at 3.0 V fails after the runs} -body {
    lassign [ragbias_run $root [list distributor size -varactors 4 -device $hvt -center 1.9 -step 0.55]] code output
    list $code [regexp {^ragbias: distributor size: the top tap of 2.725 V leaves the legs too little headroom at 3 V: a unit gives [0-9.]+% less current there than 0.5 V deeper in saturation$} [last_line $output]]
} -result {1 1}

# The command at the block's point, in a scratch project
set project [scratch_project]
file mkdir [file join $project netlist] [file join $project build records] [file join $project build mag]
foreach cell {reference pnp_pair mirror_unit} {
    file copy [file join $root netlist $cell.spice] [file join $project netlist]
}
foreach cell {varactor_unit varactor_hvt} {
    file copy [file join $root build mag $cell.mag] [file join $project build mag]
}
file copy [file join $root build records $hvt-5x0.5-tt.json] [file join $project build records]
file copy [file join $root ragbias.settings] $project
lassign [ragbias_run $project [list distributor size -varactors 4 -device $hvt -center 1.2 -step 0.55 -ivaractor 2.925u \
    -row build/mag/varactor_unit.mag]] status output
set block_record [ragbias::record::load [file join $project build records distributor.json]]

test distributor-5.1 {the block's distributor is sized and written} -body {
    list $status [last_line $output] [file isfile [file join $project build netlist distributor.spice]]
} -match glob -result {0 {distributor size: * ngspice runs took *} 1}

test distributor-5.2 {the record holds the legs, strips, feed and bypass that the netlist draws} -body {
    set record [ragbias::record::load [file join $project build records distributor.json]]
    set handle [open [file join $project build netlist distributor.spice]]
    set text [read $handle]
    close $handle
    set feed [lindex [regexp -line -inline {^XF0 .* l=(\S+)$} $text] 1]
    list [expr {[dict get $record gp_units] == [regexp -all -line {^XLgp} $text]}] \
        [expr {[dict get $record gc_units] == [regexp -all -line {^XLgc} $text]}] \
        [expr {abs($feed - [dict get $record feed_um]) < 0.001}] [llength [dict get $record strips_um]] \
        [lmap tap [dict get $record targets_v] {format %.3f $tap}]
} -result {1 1 1 4 {0.375 0.925 1.475 2.025}}

test distributor-5.3 {the predicted taps at 27 C are the targets, and the ladder current is near 11.7 uA} -body {
    set record [ragbias::record::load [file join $project build records distributor.json]]
    foreach entry [dict get $record predicted] {
        if {[dict get $entry temp_c] == 27} {
            set nominal $entry
        }
    }
    list [lmap tap [dict get $nominal taps_v] {format %.4f $tap}] [expr {abs([dict get $record ladder_a] / 11.7e-6 - 1) < 0.15}]
} -result {{0.3750 0.9250 1.4750 2.0250} 1}

test distributor-5.4 {the step defaults to twice the fitted V1} -body {
    lassign [ragbias_run $project [list distributor size -varactors 2 -device $hvt -center 1.2]] code text
    set record [ragbias::record::load [file join $root build records $hvt-5x0.5-tt.json]]
    list $code [regexp "step [format %.4g [expr {2 * [dict get $record v1_v]}]] V, twice the fitted V1" $text]
} -result {0 1}

# The composite C-V that the record predicts
test distributor-6.1 {the sweep is the cv bench's, each voltage computed from its index} -body {
    set volts [ragbias::distributor::sweep_volts {-0.3 3.3 0.02}]
    list [llength $volts] [lindex $volts 0] [format %.12g [lindex $volts 90]] [format %.12g [lindex $volts end]]
} -result {181 -0.3 1.5 3.3}

test distributor-6.2 {a varactor whose feed is open sees its bypass in series, C Cb / (C + Cb)} -body {
    set loaded [ragbias::distributor::loaded_capacitance {88e-15} {30e3} 1e15 1e-12 1e6]
    format %.6f [expr {$loaded / (88e-15 * 1e-12 / (88e-15 + 1e-12))}]
} -result 1.000000

test distributor-6.3 {a varactor on one tap against a hand calculation of its well's impedance} -body {
    # Yw = 1 / (Rf + R0) + j w Cb, and Y = j w C Yw / (j w C + Yw), so C' = Im(Y) / w. At 1 MHz with
    # C = 88 fF, Cb = 1 pF, Rf = 1.2 kohm and R0 = 150 kohm: w = 6.283185e6, g = 6.6138e-6 S, b = w Cb = 6.2832e-6 S
    # and w C = 0.55292e-6 S. Im(Y) / (w C) is the real part of (g + j b) / (g + j (b + w C)), which is
    # (43.742 + 42.953) / (43.742 + 46.732) = 0.95823, so C' = 88 fF x 0.95823 = 84.32 fF.
    set w [expr {2 * acos(-1) * 1e6}]
    set g [expr {1.0 / 151.2e3}]
    set b [expr {$w * 1e-12}]
    set wc [expr {$w * 88e-15}]
    # (g + j b) / (g + j (b + wc)), then times j wc: the imaginary part is wc times the real part of the quotient
    set d [expr {$g * $g + ($b + $wc) ** 2}]
    set real [expr {($g * $g + $b * ($b + $wc)) / $d}]
    set hand [expr {$wc * $real / $w}]
    set loaded [ragbias::distributor::loaded_capacitance {88e-15} {150e3} 1200.0 1e-12 1e6]
    list [format %.2f [expr {$hand * 1e15}]] [format %.6f [expr {$loaded / $hand}]]
} -result {84.32 1.000000}

test distributor-6.4 {a well on a short ladder keeps its varactor's capacitance} -body {
    format %.4f [expr {[ragbias::distributor::loaded_capacitance {88e-15 88e-15} {1.0 1.0} 1.0 1e-12 1e6] / 176e-15}]
} -result 1.0000

test distributor-6.5 {a ladder of another length than the varactors fails} -body {
    user_error {ragbias::distributor::loaded_capacitance {88e-15 88e-15} {30e3} 1200.0 1e-12 1e6}
} -result {2 varactors on a ladder of 1 strips}

test distributor-6.6 {the record predicts the composite and its bank on the bench's sweep from the fit} -body {
    set record $block_record
    set fit [ragbias::record::load [file join $root build records $hvt-5x0.5-tt.json]]
    set cv [dict get $record cv]
    set volts [dict get $cv volts_v]
    # the bank at 1.5 V is sixteen devices at 1.5 - 1.2 V: 16 (c0 + c1 tanh((0.3 - v0) / v1))
    dict with fit {}
    set hand [expr {16 * ($c0_f + $c1_f * tanh((0.3 - $v0_v) / $v1_v))}]
    list [llength $volts] [llength [dict get $cv block_f]] [format %.6f [expr {[lindex [dict get $cv bank_f] 90] / $hand}]] \
        [format %.3f [dict get $record bank_well_v]] [expr {[dict get $record cv_width_ratio] > 2.5}] \
        [expr {[dict get $record cv_slope_ratio] < 0.4}] [expr {[dict get $record cv_dip] > 0.3}]
} -result {181 181 1.000000 1.200 1 1 1}

test distributor-6.7 {the composite at the top of the sweep is short of the bank by the bypasses in series} -body {
    # at 3.3 V every varactor is at its Cmax; the lower wells reach vss through the ladder at 1 MHz, the top one
    # mostly through its bypass, so the composite ends 1% to 8% under the bank (8% is 1 pF in series with 88 fF)
    # (the row's own capacitance on rf is left out here)
    set fit [ragbias::record::load [file join $root build records $hvt-5x0.5-tt.json]]
    set p [lmap key {c0_f c1_f v0_v v1_v} {dict get $fit $key}]
    lassign [ragbias::distributor::composite $p 4 {0.375 0.925 1.475 2.025} [dict get $block_record strips_ohm] 1200.0 \
        [dict get $block_record bypass_drawn_f] 1e6 {3.3}] - block bank
    set short [expr {1 - [lindex $block end] / [lindex $bank end]}]
    expr {$short > 0.01 && $short < 0.08}
} -result 1

test distributor-6.8 {halving the fitted V1 moves the predicted composite by under 3% of its swing} -body {
    # the proof row distributor_cv cannot catch a halved V1 on its own: the composite's transitions overlap, so
    # the rms change over the sweep is about 1.9% of the swing, where one varactor's is about 4.8%
    set record $block_record
    set fit [ragbias::record::load [file join $root build records $hvt-5x0.5-tt.json]]
    set taps {0.375 0.925 1.475 2.025}
    set volts [ragbias::distributor::sweep_volts {-0.3 3.3 0.02}]
    set p [lmap key {c0_f c1_f v0_v v1_v} {dict get $fit $key}]
    set halved [lreplace $p 3 3 [expr {[lindex $p 3] / 2}]]
    set arguments [list 4 $taps [dict get $record strips_ohm] 1200.0 [dict get $record bypass_drawn_f] 1e6 $volts]
    lassign [ragbias::distributor::composite $p {*}$arguments] volts block
    lassign [ragbias::distributor::composite $halved {*}$arguments] - moved
    set change [ragbias::cv::rms_error [list $volts $moved] $volts $block]
    list [expr {$change > 1.5 && $change < 2.5}] [format %.1f $change]
} -result {1 1.9}

test distributor-6.9 {the wells' network is what brings the prediction within 3% of the bench's curve at tt} -body {
    # the fixture is the cv bench's run at tt, 3.3 V and 27 C; with its wells held ideally at their taps the same
    # fit misses the curve by over 3% of its swing, because at 1 MHz the bypasses sit in series with the upper wells
    set curve [ragbias::cv::read [file join $root tests fixtures cv tt.data]]
    set fit [ragbias::record::load [file join $root build records $hvt-5x0.5-tt.json]]
    set p [lmap key {c0_f c1_f v0_v v1_v} {dict get $fit $key}]
    set volts [dict get $curve volts]
    set taps {0.375 0.925 1.475 2.025}
    lassign [ragbias::distributor::composite $p 4 $taps {1e-3 1e-3 1e-3 1e-3} 1e-3 1.0 1e6 $volts] - ideal
    lassign [ragbias::distributor::composite $p 4 $taps [dict get $block_record strips_ohm] 1200.0 \
        [dict get $block_record bypass_drawn_f] 1e6 $volts] - loaded
    set errors [lmap prediction [list $ideal $loaded] {ragbias::cv::rms_error [list $volts $prediction] $volts [dict get $curve block]}]
    list [expr {[lindex $errors 0] > 3}] [expr {[lindex $errors 1] < 2.5}] [lmap error $errors {format %.2f $error}]
} -result {1 1 {3.37 1.85}}

# What each drawn device of the row adds on rf
set cases [file join $root tests cases distributor]

test distributor-7.1 {the row's cell adds its rf capacitances to vss and to its well, in either order of the nodes} -body {
    lmap value [ragbias::distributor::row_caps test [file join $cases row.spice]] {format %.5e $value}
} -result {1.00082e-15 5.82020e-16}

test distributor-7.2 {a garbled capacitance fails} -body {
    user_error {ragbias::distributor::row_caps test [file join $cases row_garbled.spice]}
} -match glob -result {test: the capacitor of 'C0 well rf 0.58x02f' must be a number*}

test distributor-7.3 {a cell without an rf port fails} -body {
    user_error {ragbias::distributor::row_caps test [file join $cases row_no_rf.spice]}
} -match glob -result {test: */row_no_rf.spice gives rf no capacitance to vss or to its well*}

test distributor-7.4 {a capacitor line without its value fails} -body {
    user_error {ragbias::distributor::row_caps test [file join $cases row_short.spice]}
} -match glob -result {test: */row_short.spice holds a capacitor line it cannot read: 'C0 well rf'}

test distributor-7.5 {a missing netlist fails} -body {
    user_error {ragbias::distributor::row_caps test [file join $cases nothing.spice]}
} -match glob -result {test: Magic wrote no netlist */nothing.spice}

test distributor-7.6 {a missing row cell fails before Magic runs} -body {
    user_error {ragbias::distributor::row_load test [file join $cases nothing.mag] [makeDirectory row-missing]}
} -match glob -result {test: no row cell */nothing.mag, which make mag draws}

test distributor-7.7 {with the wells held at their taps, the row adds all of its capacitance to the composite} -body {
    # short feeds and strips hold every well, so each device adds rf_vss + rf_well: 2 x 4 x 1.5 fF = 12 fF
    set p {1.371393267e-14 8.053091068e-15 0.2272745409 0.238494953}
    set arguments [list 4 {0.375 0.925} {1e-3 1e-3} 1e-3 1e-9 1e6 {0.0 1.0 2.0}]
    lassign [ragbias::distributor::composite $p {*}$arguments {1.0e-15 0.5e-15}] - with
    lassign [ragbias::distributor::composite $p {*}$arguments] - without
    lmap a $with b $without {format %.4f [expr {($a - $b) * 1e15}]}
} -result {12.0000 12.0000 12.0000}

test distributor-7.8 {the row's cell of the block, extracted in the tool, against Magic's extraction of the whole block} -body {
    # the fixture holds rf's capacitors in signoff's extraction of the laid-out block: 16 devices and the trunk
    set record $block_record
    set tool [expr {16 * ([dict get $record row_rf_vss_f] + [dict get $record row_rf_well_f])}]
    set handle [open [file join $root tests fixtures distributor block_rf.spice]]
    set block 0.0
    foreach line [split [read $handle] \n] {
        if {[regexp {^C\S+ (\S+) (\S+) (\S+)$} $line -> a b value] && "rf" in [list $a $b]} {
            set block [expr {$block + $value}]
        }
    }
    close $handle
    list [expr {$block > 15e-15}] [expr {abs($tool / $block - 1) < 0.2}]
} -result {1 1}

# The layout drawn from a record of another size
test distributor-8.1 {three varactors of three units each are drawn and assembled with no DRC error} -body {
    lassign [ragbias_run $project [list distributor size -varactors 3 -device $hvt -center 1.3 -step 0.6 -units 3 \
        -row build/mag/varactor_unit.mag]] code output
    set cells [file join $project build mag]
    foreach cell {reference ref_pmos ref_nmos} {
        file copy -force [file join $root build mag $cell.mag] $cells
    }
    set env(MAG_OUT) $cells
    set env(DISTRIBUTOR_RECORD) [file join $project build records distributor.json]
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root mag varactor_bias.tcl] < /dev/null 2>@1} log
    unset env(MAG_OUT) env(DISTRIBUTOR_RECORD)
    list $code [regexp -line {^distributor: ladder of 3 strips and two dummies, 17 legs in 6 rows} $log] \
        [regexp -line {^distributor: 0 DRC errors in Magic$} $log] [regexp -line {^varactor_bias: 0 DRC errors in Magic$} $log] \
        [regexp -line {^Error} $log]
} -result {0 1 1 1 0}

cleanupTests
