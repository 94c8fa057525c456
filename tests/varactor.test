# ragbias varactor fit tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias varactor.tcl]

set hvt sky130_fd_pr__cap_var_hvt
set lvt sky130_fd_pr__cap_var_lvt

# Sweep of a tanh from -3 to 3 V
proc tanh_sweep {c0 c1 v0 v1 {count 301}} {
    set volts {}
    set capacitances {}
    for {set index 0} {$index < $count} {incr index} {
        set volt [expr {-3.0 + 6.0 * $index / ($count - 1)}]
        lappend volts $volt
        lappend capacitances [ragbias::varactor::capacitance [list $c0 $c1 $v0 $v1] $volt]
    }
    return [list $volts $capacitances]
}

# Fit and charge
test varactor-1.1 {a tanh is fitted back to its own parameters} -body {
    lassign [tanh_sweep 13e-15 8e-15 0.21 0.26] volts capacitances
    set fit [ragbias::varactor::fit $volts $capacitances]
    list [near [dict get $fit c0] 13e-15 1e-6] [near [dict get $fit c1] 8e-15 1e-6] \
        [near [dict get $fit v0] 0.21 1e-6] [near [dict get $fit v1] 0.26 1e-6]
} -result {1 1 1 1}

test varactor-1.2 {a falling tanh is fitted with a negative C1} -body {
    lassign [tanh_sweep 10e-15 -4e-15 -0.5 0.4] volts capacitances
    set fit [ragbias::varactor::fit $volts $capacitances]
    list [near [dict get $fit c1] -4e-15 1e-6] [near [dict get $fit v0] -0.5 1e-6]
} -result {1 1}

test varactor-1.3 {the capacitance is the slope of the charge, without overflow far from V0} -body {
    set p {13e-15 8e-15 0.2 0.25}
    set slopes {}
    foreach volt {-2.0 0.1 0.2 0.35 2.5} {
        set slope [expr {([ragbias::varactor::charge $p [expr {$volt + 1e-5}]] - [ragbias::varactor::charge $p [expr {$volt - 1e-5}]]) / 2e-5}]
        lappend slopes [near $slope [ragbias::varactor::capacitance $p $volt] 1e-6]
    }
    list $slopes [expr {[ragbias::varactor::charge {1e-15 1e-15 0 0.001} 1000.0] > 0}]
} -result {{1 1 1 1 1} 1}

test varactor-1.4 {the charge of a constant capacitance is C times V} -body {
    set charges [ragbias::varactor::integrate {0 0.5 1.5 2.0} {2e-15 2e-15 2e-15 2e-15}]
    lmap charge $charges expected {0 1e-15 3e-15 4e-15} {expr {abs($charge - $expected) < 1e-27}}
} -result {1 1 1 1}

# Hand calculation: kit 1.1 fF and fit 1.0 fF on 0 to 1 V in 11 points. The charges differ by
# 0.1 fF x V, whose rms over the points is 0.1 sqrt(3.85 / 11) = 0.059161 fC, against a swing of 1.1 fC,
# so the charge error is 5.3783%.
test varactor-1.5 {the charge error matches a hand calculation} -body {
    set volts {}
    for {set index 0} {$index <= 10} {incr index} {
        lappend volts [expr {$index / 10.0}]
    }
    set error [ragbias::varactor::charge_error $volts [lrepeat 11 1.1e-15] {c0 1e-15 c1 0.0 v0 0.0 v1 1.0}]
    format %.4f $error
} -result 5.3783

# Worst deviation and ratio
test varactor-2.1 {the worst deviation is found wherever the larger one lies} -body {
    set volts {0 1 2 3 4 5 6 7}
    set kit {1 2 3 4 4 4 4 4}
    set first {1.1 2 3 4 4 4 3.8 4}
    set second {1.2 2 3 4 4 4 3.9 4}
    lmap model [list $first $second] {
        lassign [ragbias::varactor::deviation $volts $kit $model] worst where
        list [format %.3f $worst] $where
    }
} -result {{5.000 6} {5.000 0}}

test varactor-2.2 {unequal deviations give the larger in either order of the sweeps} -body {
    set volts {0 1 2 3 4 5 6 7}
    set kit {1 1 1 1 1 1 1 1}
    set low {1.01 1 1 1 1 1 1 1}
    set high {1 1 1 1 1 1 1 1.04}
    lmap model [list $low $high] {format %.2f [lindex [ragbias::varactor::deviation $volts $kit $model] 0]}
} -result {1.00 4.00}

test varactor-2.3 {a deviation just past 3% of Cmax and one just inside it} -body {
    set volts {0 1 2 3 4 5 6 7}
    set kit {1e-15 1e-15 2e-15 2e-15 2e-15 2e-15 2e-15 2e-15}
    set past {1e-15 1.0602e-15 2e-15 2e-15 2e-15 2e-15 2e-15 2e-15}
    set inside {1e-15 1.0598e-15 2e-15 2e-15 2e-15 2e-15 2e-15 2e-15}
    set allowed $ragbias::varactor::allowed
    lmap model [list $past $inside] {
        set worst [lindex [ragbias::varactor::deviation $volts $kit $model] 0]
        list [format %.2f $worst] [expr {$worst > $allowed}]
    }
} -result {{3.01 1} {2.99 0}}

test varactor-2.4 {the ratio error takes the kit's ratio as the reference in either order} -body {
    set kit {1 2 4}
    set model {1 2 5}
    list [format %.2f [lindex [ragbias::varactor::ratio_error $kit $model] 0]] \
        [format %.2f [lindex [ragbias::varactor::ratio_error $model $kit] 0]]
} -result {25.00 20.00}

# A small device's sweep, on which reweighted fits once wandered to negative capacitances
test varactor-1.6 {a 1 x 0.18 um cap_var_hvt is fitted with every capacitance positive} -body {
    set handle [open [file join $root tests cases varactor hvt_1x0.18_tt.txt]]
    set volts {}
    set capacitances {}
    foreach line [split [string trim [read $handle]] \n] {
        if {[string index $line 0] ne "#"} {
            lassign $line volt capacitance
            lappend volts $volt
            lappend capacitances $capacitance
        }
    }
    close $handle
    set p [ragbias::varactor::parameters [ragbias::varactor::fit $volts $capacitances]]
    set model [lmap volt $volts {ragbias::varactor::capacitance $p $volt}]
    list [llength $volts] [expr {[lindex [ragbias::varactor::extremes $model] 0] > 0}] \
        [expr {[lindex [ragbias::varactor::deviation $volts $capacitances $model] 0] < 3.0}]
} -result {151 1 1}

test varactor-1.7 {biases given as whole numbers are spread evenly} -body {
    set volts [ragbias::varactor::biases -1 2]
    list [llength $volts] [lindex $volts 0] [format %.3f [lindex $volts 50]] [lindex $volts end]
} -result {151 -1.0 0.000 2.0}

foreach {name volts capacitances message} {
    2.5 {0 1 2 3 4 5 6 7} {1 1 1 1 1 1 1} {a C-V sweep needs eight or more biases with a capacitance each, not 8 biases and 7 capacitances}
    2.6 {0 1 2 3 4 5 7 6} {1 1 1 1 1 1 1 1} {a C-V sweep needs rising biases, not 6 V after 7 V}
    2.7 {0 1 2 3 4 5 6 7} {1 1 1 -1 1 1 1 1} {a C-V sweep needs numbers and positive capacitances, not -1 F at 3 V}
    2.8 {0 1 2 3 4 5 6 7} {1 1 1 nan 1 1 1 1} {a C-V sweep needs numbers and positive capacitances, not nan F at 3 V}
    2.9 {0 1 2 3 4 5 6} {1 1 1 1 1 1 1} {a C-V sweep needs eight or more biases with a capacitance each, not 7 biases and 7 capacitances}
} {
    test varactor-$name "a garbled sweep is refused: $message" -body {
        user_error {ragbias::varactor::fit $volts $capacitances}
    } -result $message
}

# The command on both kit varactors
set project [scratch_project]
lassign [ragbias_run $project [list varactor fit -device $hvt -corner tt]] status output
set record_path [file join $project build records $hvt-5x0.5-tt.json]

# Read a figure from the printed table
proc figure {output name} {
    if {![regexp -line "^  $name +(\\S+)" $output -> value]} {
        error "no $name in the table"
    }
    return $value
}

test varactor-3.1 {cap_var_hvt is fitted, recorded and compiled} -body {
    list $status [last_line $output] [file exists $record_path] \
        [file exists [file join $project build va $hvt.va]] [file exists [file join $project build va $hvt.osdi]] \
        [glob -nocomplain -directory [file join $project build runs] *]
} -match glob -result {0 {varactor fit: 3 ngspice runs took * s of * s} 1 1 1 {}}

test varactor-3.2 {the record holds the figures of the table} -body {
    set record [ragbias::record::load $record_path]
    list [dict get $record kind] [dict get $record device] [dict get $record unit] [dict get $record temp_c] \
        [near [expr {[dict get $record c0_f] * 1e15}] [figure $output C0] 1e-4] \
        [near [dict get $record v1_v] [figure $output V1] 1e-3] \
        [near [dict get $record rs_low_ohm] [figure $output {Rs at Cmin}] 1e-4] \
        [llength [dict get $record sweep volts_v]] [llength [dict get $record sweep capacitance_f]]
} -result [list varactor $hvt 5x0.5 30 1 1 1 301 301]

# Hand calculation at V0: the fit gives C0 there exactly, and the kit's charge, integrated from the
# sweep, rises at V0 as steeply as C0 within 5%, while at -V0 it does not (a swapped sign of V0) and
# C0 is not half or twice it
test varactor-3.3 {the fit at V0 matches a hand calculation from two sweep points} -body {
    set record [ragbias::record::load $record_path]
    set volts [dict get $record sweep volts_v]
    set charges [ragbias::varactor::integrate $volts [dict get $record sweep capacitance_f]]
    set c0 [dict get $record c0_f]
    set v0 [dict get $record v0_v]
    set p [list $c0 [dict get $record c1_f] $v0 [dict get $record v1_v]]
    set slopes {}
    foreach at [list $v0 [expr {-$v0}]] {
        set index 0
        while {[lindex $volts $index+1] < $at} {
            incr index
        }
        lappend slopes [expr {([lindex $charges $index+1] - [lindex $charges $index]) / ([lindex $volts $index+1] - [lindex $volts $index])}]
    }
    lassign $slopes at_v0 at_minus_v0
    list [expr {[ragbias::varactor::capacitance $p $v0] == $c0}] [near $at_v0 $c0 0.05] \
        [expr {abs($at_minus_v0 - $c0) > 0.2 * $c0}] [expr {$v0 > 0.1}]
} -result {1 1 1 1}

# Hand calculation of the series resistance from the card's rg at 30 C, where its temperature factor
# is one, seen through the 0.15 fF from gate to substrate that the sweep puts across the port:
# R = rg (C / (C + 0.15 fF))^2, with C the device's own capacitance at that bias. The tt corner's
# own terms are those of its parameter file: cnwvc2_vtr = 0.14 V and no width or length offsets.
test varactor-3.4 {Rs at both ends matches a hand calculation from the card} -body {
    set record [ragbias::record::load $record_path]
    set kit [ragbias::card::load tt]
    set found [ragbias::card::corner_device $kit $hvt]
    set parameters [dict get $found subckt parameters]
    set locals {w 5.0 l 0.5 vm 1.0 wc 5.0 lc 0.5 temper 30.0 cnwvc2_dwc 0.0 cnwvc2_dlc 0.0 cnwvc2_dld 0.0}
    foreach {name text} $parameters {
        if {[catch {dict set locals $name [ragbias::card::Calculate $kit $text $locals {}]}]} {
            continue
        }
    }
    dict with locals {}
    set vtr 0.14
    set results {}
    foreach {bias rs measured} [list [dict get $record rs_low_v] [dict get $record rs_low_ohm] [dict get $record cmin_f] \
            [dict get $record rs_high_v] [dict get $record rs_high_ohm] [dict get $record cmax_f]] {
        set step [expr {0.5 * tanh(($bias - $vtr) / $cnwvc_n1) + 0.5}]
        set rg [expr {$cnwvc_a + $cnwvc_b1 * $step + 20 * $cnwvc_c * $step * exp(-abs(($bias - $vtr) / $cnwvc_n2))}]
        set own [expr {$measured - 0.15e-15}]
        set expected [expr {$rg * ($own / $measured) ** 2}]
        lappend results [near $rs $expected 0.01]
    }
    set results
} -result {1 1}

test varactor-3.5 {the printed ratio and the worst deviation agree with the recorded sweep} -body {
    set record [ragbias::record::load $record_path]
    set volts [dict get $record sweep volts_v]
    set kit [dict get $record sweep capacitance_f]
    set p [list [dict get $record c0_f] [dict get $record c1_f] [dict get $record v0_v] [dict get $record v1_v]]
    set model [lmap volt $volts {ragbias::varactor::capacitance $p $volt}]
    lassign [ragbias::varactor::deviation $volts $kit $model] worst
    list [near [format %.3f $worst] [figure $output {worst dC}] 1e-3] [near [dict get $record ratio] [figure $output Cmax/Cmin] 1e-4] \
        [expr {[figure $output {worst dC}] <= 3.0}]
} -result {1 1 1}

test varactor-3.6 {the compiled model loads in ngspice and gives C0 at V0} -body {
    set record [ragbias::record::load $record_path]
    set folder [file join $project build runs check]
    set deck [ragbias::varactor::load_deck [file join $project build va $hvt.osdi] [dict get $record module] [list [dict get $record v0_v]]]
    ragbias::spice::run test $folder load $deck {load.txt}
    set row [lindex [ragbias::spice::table test [file join $folder load.txt] 3] 0]
    near [lindex [ragbias::varactor::capacitances $row $ragbias::varactor::cv_frequency] 0] [dict get $record c0_f] 1e-6
} -result 1

test varactor-3.7 {cap_var_lvt is fitted within the check's 3%} -body {
    set other [scratch_project]
    lassign [ragbias_run $other [list varactor fit -device $lvt -vmin -2 -vmax 2.5 -corner tt]] code text
    set record [ragbias::record::load [file join $other build records $lvt-5x0.5-tt.json]]
    list $code [dict get $record vmin_v] [dict get $record vmax_v] [expr {[dict get $record worst_pct] <= 3.0}] \
        [regexp {passes the card's gate limit} $text]
} -result {0 -2 2.5 1 1}

# Bad input leaves the earlier record intact
proc failed_run {arguments record {environment {}}} {
    set clean [scratch_project]
    set path [file join $clean build records $record]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle earlier
    close $handle
    lassign [ragbias_run $clean $arguments $environment] status output
    set handle [open $path]
    set kept [string trim [read $handle]]
    close $handle
    return [list $status [llength [split [string trim $output] \n]] [last_line $output] $kept]
}

foreach {name arguments message} {
    4.1 {-device nokit} {ragbias: unknown device nokit (no such subcircuit in the files of the tt corner of the kit's library)}
    4.2 {-device sky130_fd_pr__cap_var_hvt -vmin 1 -vmax 0} {ragbias: varactor fit: -vmin (1 V) must lie below -vmax (0 V)}
    4.3 {-device sky130_fd_pr__cap_var_hvt -vmin 1 -vmax 1} {ragbias: varactor fit: -vmin (1 V) must lie below -vmax (1 V)}
    4.4 {-device sky130_fd_pr__cap_var_hvt -w 0} {ragbias: varactor fit: -w must be above zero, not '0'}
    4.5 {-device sky130_fd_pr__cap_var_hvt -l abc} {ragbias: varactor fit: -l must be a number, not 'abc'}
    4.6 {-device sky130_fd_pr__diode_pd2nw_05v5} {ragbias: varactor fit: sky130_fd_pr__diode_pd2nw_05v5 is not a kit varactor}
    4.12 {-device sky130_fd_pr__esd_rf_diode_pw2nd_11v0_100} {ragbias: varactor fit: sky130_fd_pr__esd_rf_diode_pw2nd_11v0_100 is not a kit varactor (its subcircuit takes no w and l or sets no cmax)}
    4.7 {-device sky130_fd_pr__cap_var_hvt -keep 2} {ragbias: varactor fit: -keep must be 0 or 1, not '2'}
    4.8 {-w 5} {ragbias: varactor fit: -device D is required}
    4.13 {-device sky130_fd_pr__cap_var_hvt -vmax nan} {ragbias: varactor fit: -vmax must be a number, not 'nan'}
    4.14 {-device sky130_fd_pr__cap_var_hvt -vmin -inf} {ragbias: varactor fit: -vmin must be a number, not '-inf'}
} {
    test varactor-$name "bad input fails in one line: $arguments" -body {
        failed_run [concat {varactor fit -corner tt} $arguments] $hvt-5x0.5-tt.json
    } -result [list 1 1 $message earlier]
}

test varactor-4.9 {a missing OpenVAF fails in one line} -body {
    set bin [makeDirectory noopenvaf-[clock clicks]]
    foreach tool {tclsh ngspice} {
        file link -symbolic [file join $bin $tool] [lindex [auto_execok $tool] 0]
    }
    failed_run [list varactor fit -corner tt -device $hvt] $hvt-5x0.5-tt.json [list PATH $bin]
} -match glob -result {1 * {ragbias: varactor fit: openvaf is not on PATH, so build/runs/varactor-*-tt-5x0.5/va/sky130_fd_pr__cap_var_hvt.va cannot be compiled} earlier}

test varactor-4.10 {a failing OpenVAF fails in one line} -body {
    set bin [makeDirectory brokenvaf-[clock clicks]]
    makeFile "#!/bin/sh\necho 'error: deliberately broken openvaf' >&2\nexit 1" [file join $bin openvaf]
    file attributes [file join $bin openvaf] -permissions 0755
    failed_run [list varactor fit -corner tt -device $hvt] $hvt-5x0.5-tt.json [list PATH $bin:$env(PATH)]
} -match glob -result {1 * {ragbias: varactor fit: openvaf failed on build/runs/varactor-*-tt-5x0.5/va/sky130_fd_pr__cap_var_hvt.va, see build/runs/varactor-*-tt-5x0.5/va/sky130_fd_pr__cap_var_hvt.log} earlier}

test varactor-4.11 {a failed ngspice run is named with its folder and log} -body {
    set bin [makeDirectory brokenspice-[clock clicks]]
    makeFile "#!/bin/sh\necho 'Error: deliberately broken ngspice' >&2\nexit 1" [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    failed_run [list varactor fit -corner tt -device $hvt] $hvt-5x0.5-tt.json [list PATH $bin:$env(PATH)]
} -match glob -result {1 * {ragbias: varactor fit: ngspice failed in build/runs/varactor-*-tt-5x0.5/cv, see build/runs/varactor-*-tt-5x0.5/cv/cv.log} earlier}

# The model check's bench
test varactor-5.1 {the model check refuses to run outside sign-off} -body {
    set status [catch {exec tclsh [file join $root bench varactor_model.tcl] $hvt 2>@1} message]
    list $status [lindex [split $message \n] 0]
} -result {1 {varactor_model: SIGNOFF_DIR is not set, so this bench runs only under signoff}}

test varactor-5.2 {the model check refuses a cell of two varactors} -body {
    set folder [makeDirectory check-[clock clicks]]
    set netlist [makeFile ".subckt two g w vss\nX1 g w vss $hvt w=5 l=0.5\nX2 g w vss $hvt w=5 l=0.5\n.ends" [file join $folder two.spice]]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt SIGNOFF_HEADER=$netlist SIGNOFF_NETLIST=$netlist \
        tclsh [file join $root bench varactor_model.tcl] $hvt 2>@1} message]
    list $status [lindex [split $message \n] 0]
} -result {1 {varactor_model: the cell's netlist must hold one kit varactor, not 2}}

test varactor-5.3 {the model check refuses a cell of the other varactor} -body {
    set folder [makeDirectory check-[clock clicks]]
    set netlist [makeFile ".subckt one g w vss\nX1 g w vss $lvt w=5 l=0.5\n.ends" [file join $folder one.spice]]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt SIGNOFF_HEADER=$netlist SIGNOFF_NETLIST=$netlist \
        tclsh [file join $root bench varactor_model.tcl] $hvt 2>@1} message]
    list $status [lindex [split $message \n] 0]
} -result [list 1 "varactor_model: the cell holds $lvt, not $hvt"]

test varactor-5.4 {the schematics of the varactor cells hold the size that the Makefile fits} -body {
    set sizes {}
    foreach tag {hvt lvt} {
        set handle [open [file join $root netlist varactor_$tag.spice]]
        regexp -line {^X\S+\s+gate\s+well\s+vss\s+(\S+)\s+w=(\S+)\s+l=(\S+)$} [read $handle] -> device width length
        close $handle
        lappend sizes $device ${width}x$length
    }
    set handle [open [file join $root Makefile]]
    regexp -line {^VARACTOR_UNIT = (\S+)$} [read $handle] -> unit
    close $handle
    list $sizes $unit
} -result [list [list $hvt 5x0.5 $lvt 5x0.5] 5x0.5]

cleanupTests
