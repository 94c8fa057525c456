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
test distributor-3.1 {the netlist has a leg a unit, a strip a tap and a feed and bypass a well} -body {
    set plan [dict create taps {0.375 0.925} unit {2.0 20.0} legs {gp 2 gc 3} strips_um {140.15 206.117} feed_um 4.004 bypass_side_um 22.22]
    set text [ragbias::distributor::netlist $plan]
    list [lindex [regexp -line -inline {^\.subckt .*$} $text] 0] [regexp -all -line {^XLgp\d+ tap1 gp vdd vdd \S+ w=2 l=20$} $text] [regexp -all -line {^XLgc} $text] \
        [regexp -all -line -inline {^XR.*$} $text] [regexp -all -line {^XF} $text] [regexp -all -line {^XC} $text]
} -result {{.subckt distributor vdd vss gp gc tap0 tap1 well0 well1} 2 3 {{XR0 tap0 vss vss sky130_fd_pr__res_high_po w=1.41 l=140.150} {XR1 tap1 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=206.117}} 2 2}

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
file mkdir [file join $project netlist] [file join $project build records]
foreach cell {reference pnp_pair mirror_unit} {
    file copy [file join $root netlist $cell.spice] [file join $project netlist]
}
file copy [file join $root build records $hvt-5x0.5-tt.json] [file join $project build records]
file copy [file join $root ragbias.settings] $project
lassign [ragbias_run $project [list distributor size -varactors 4 -device $hvt -center 1.2 -step 0.55 -ivaractor 2.925u]] status output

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

cleanupTests
