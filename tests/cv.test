# Composite C-V figure tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias cv.tcl]

set cases [file join $root tests cases cv]
set fixtures [file join $root tests fixtures cv]

# A sweep of n points from first in steps
proc grid {first step count} {
    set volts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend volts [expr {$first + $index * $step}]
    }
    return $volts
}

# Sum of tanh curves c0 + c1 tanh((V - centre) / v1), one a centre, times a scale
proc tanh_curve {volts c0 c1 v1 centres {scale 1.0}} {
    lmap volt $volts {
        set sum 0.0
        foreach centre $centres {
            set sum [expr {$sum + $c0 + $c1 * tanh(($volt - $centre) / $v1)}]
        }
        expr {$scale * $sum}
    }
}

# Reading the bench's table
test cv-1.1 {the bench's table gives its voltages and both curves} -body {
    set curve [ragbias::cv::read [file join $fixtures tt.data]]
    list [llength [dict get $curve volts]] [format %.2f [lindex [dict get $curve volts] 0]] \
        [format %.2f [lindex [dict get $curve volts] end]] [format %.4e [lindex [dict get $curve block] 0]] \
        [format %.4e [lindex [dict get $curve bank] end]]
} -result {181 -0.30 3.30 9.1255e-14 3.5574e-13}

test cv-1.2 {an empty table fails} -body {
    user_error {ragbias::cv::read [file join $cases empty.data]}
} -match glob -result {*/empty.data: no data rows}

test cv-1.3 {a garbled value fails} -body {
    user_error {ragbias::cv::read [file join $cases garbled.data]}
} -match glob -result {*/garbled.data line 2: '9.13x-14' is not a finite number}

test cv-1.4 {a truncated last row fails} -body {
    user_error {ragbias::cv::read [file join $cases truncated.data]}
} -match glob -result {*/truncated.data line 5 has 3 columns, not 4}

test cv-1.5 {a sweep that does not rise fails} -body {
    user_error {ragbias::cv::read [file join $cases falling.data]}
} -match glob -result {*/falling.data: the sweep does not rise at -0.28 V}

test cv-1.6 {a sweep of four points fails} -body {
    user_error {ragbias::cv::read [file join $cases few.data]}
} -match glob -result {*/few.data holds 4 points, fewer than 5}

test cv-1.7 {a negative capacitance fails} -body {
    user_error {ragbias::cv::read [file join $cases negative.data]}
} -match glob -result {*/negative.data gives a capacitance that is not positive at -0.26 V}

test cv-1.8 {a missing table fails} -body {
    user_error {ragbias::cv::read [file join $cases nothing.data]}
} -match glob -result {*/nothing.data: no such file}

# Levels and crossings
test cv-2.1 {the levels are 10% and 90% of the swing from the least value, wherever the extremes lie} -body {
    list [ragbias::cv::levels {5.0 1.0 3.0 11.0 9.0}] [ragbias::cv::levels {11.0 9.0 3.0 1.0 5.0}]
} -result {{2.0 10.0} {2.0 10.0}}

test cv-2.2 {a flat curve has no levels} -body {
    user_error {ragbias::cv::levels {2.0 2.0 2.0}}
} -result {the curve is flat, so it has no levels}

test cv-2.3 {on a curve that rises, falls back and rises again the first and last crossings are the outer ones} -body {
    set volts {0 1 2 3 4 5}
    set caps {0 10 4 12 6 14}
    list [ragbias::cv::crossing $volts $caps 5 first] [ragbias::cv::crossing $volts $caps 5 last] \
        [ragbias::cv::crossing $volts $caps 11 first] [ragbias::cv::crossing $volts $caps 11 last]
} -result {0.5 2.125 2.875 4.625}

test cv-2.4 {a level that the curve never reaches fails} -body {
    user_error {ragbias::cv::crossing {0 1 2 3 4} {1 2 3 4 5} 6 last}
} -result {the curve never crosses 6 F between 0 and 4 V}

test cv-2.5 {a crossing is first or last} -body {
    user_error {ragbias::cv::crossing {0 1 2 3 4} {1 2 3 4 5} 3 middle}
} -result {a crossing is first or last, not 'middle'}

test cv-2.6 {a falling curve has no width} -body {
    user_error {ragbias::cv::width {0 1 2 3 4} {5 4 3 2 1} 1.4 4.6}
} -result {the curve crosses its high level last 3.2 V before it first crosses its low one}

# Width of tanh curves against calculations from the tanh model
test cv-3.1 {the width of one tanh is 2 atanh(0.8) V1, 2.19722 V1} -body {
    set volts [grid -2.0 0.001 4001]
    set caps [tanh_curve $volts 14e-15 8e-15 0.25 0.2]
    lassign [ragbias::cv::levels $caps] low high
    format %.4f [expr {[ragbias::cv::width $volts $caps $low $high] / (2.19722 * 0.25)}]
} -result 1.0000

test cv-3.2 {the width ratio of four tanh curves at the block's step against a bank at their mean, against the tanh model} -body {
    # V1 = 0.25 V and a step of 0.55 V, a = 2.2 V1. The bank is 4 tanh(x - 1.5 a) and its 10% level is
    # tanh = -0.8, so the bank is 2 atanh(0.8) V1 = 0.549306 V wide. The composite crosses the same level where
    # tanh(x) + tanh(x - a) + tanh(x - 2a) + tanh(x - 3a) = -3.2: at x = -0.219359 the terms are -0.215907,
    # -0.984290, -0.999806 and -0.999998. By symmetry it is 2 (1.5 a - x) V1 = 1.759679 V wide, 3.203458 times
    # the bank. The sweep is the bench's, -0.3 to 3.3 V in 20 mV steps.
    set volts [grid -0.3 0.02 181]
    set taps {0.375 0.925 1.475 2.025}
    set block [tanh_curve $volts 14e-15 8e-15 0.25 [lmap tap $taps {expr {$tap + 0.2}}]]
    set bank [tanh_curve $volts 14e-15 8e-15 0.25 [lrepeat 4 1.4]]
    set ratio [dict get [ragbias::cv::figures $volts $block $bank] width_ratio]
    list [format %.2f $ratio] [expr {abs($ratio / 3.203458 - 1) < 2e-3}]
} -result {3.20 1}

test cv-3.3 {the levels come from the bank, not from a block whose swing is 3% smaller, against the tanh model} -body {
    # The block of 3.2 scaled by 0.97 reaches the bank's 10% level at x = -0.102875 and its 90% level last at
    # x = 7.180758 (bisection of 0.97 sum (14 + 8 tanh(x - k a)) fF against 4 (6 + 1.6) and 4 (6 + 14.4) fF),
    # so it is 7.283633 V1 wide and 3.314924 times the bank. Levels from its own swing would give 3.203458.
    set volts [grid -0.3 0.02 181]
    set taps {0.375 0.925 1.475 2.025}
    set block [tanh_curve $volts 14e-15 8e-15 0.25 [lmap tap $taps {expr {$tap + 0.2}}] 0.97]
    set bank [tanh_curve $volts 14e-15 8e-15 0.25 [lrepeat 4 1.4]]
    set ratio [dict get [ragbias::cv::figures $volts $block $bank] width_ratio]
    list [format %.2f $ratio] [expr {abs($ratio / 3.314924 - 1) < 2e-3}]
} -result {3.31 1}

test cv-3.4 {a block 8% short of the bank's swing never reaches its 90% level, and fails} -body {
    set volts [grid -0.3 0.02 181]
    set taps {0.375 0.925 1.475 2.025}
    set block [tanh_curve $volts 14e-15 8e-15 0.25 [lmap tap $taps {expr {$tap + 0.2}}] 0.92]
    set bank [tanh_curve $volts 14e-15 8e-15 0.25 [lrepeat 4 1.4]]
    user_error {ragbias::cv::figures $volts $block $bank}
} -result {the curve never crosses 8.16e-14 F between -0.3 and 3.3 V}

test cv-3.5 {a block just wider and just narrower than 2.5 times its bank} -body {
    # one tanh of 2.51 and of 2.49 times the bank's V1, with the same extremes, is that many times as wide
    set volts [grid -1.5 0.001 3001]
    set bank [tanh_curve $volts 14e-15 8e-15 0.1 0.0]
    lmap factor {2.51 2.49} {
        format %.4f [dict get [ragbias::cv::figures $volts [tanh_curve $volts 14e-15 8e-15 [expr {0.1 * $factor}] 0.0] $bank] width_ratio]
    }
} -result {2.5100 2.4900}

# Slopes
test cv-4.1 {slopes are central differences inside and one-sided at the ends} -body {
    ragbias::cv::slopes {0 1 3 4} {0 2 4 10}
} -result {2.0 1.3333333333333333 2.6666666666666665 6.0}

test cv-4.2 {a block just under and just over 0.40 of its bank's steepest slope} -body {
    # one tanh of V1 over 0.399 and over 0.401 of the bank's is that much less steep
    set volts [grid -1.5 0.001 3001]
    set bank [tanh_curve $volts 14e-15 8e-15 0.1 0.0]
    lmap factor {0.399 0.401} {
        format %.4f [dict get [ragbias::cv::figures $volts [tanh_curve $volts 14e-15 8e-15 [expr {0.1 / $factor}] 0.0] $bank] slope_ratio]
    }
} -result {0.3990 0.4010}

test cv-4.3 {four tanh curves far apart are a quarter as steep as their bank} -body {
    # each transition is alone, so the steepest slope is 4 c1 / V1 against 16 c1 / V1
    set volts [grid -0.5 0.002 2001]
    set block [tanh_curve $volts 14e-15 8e-15 0.1 {0.0 1.0 2.0 3.0}]
    set bank [tanh_curve $volts 14e-15 8e-15 0.1 [lrepeat 4 1.5]]
    format %.4f [dict get [ragbias::cv::figures $volts $block $bank] slope_ratio]
} -result 0.2500

# Peaks and the dip
test cv-5.1 {the dip between two unequal peaks is the least value over the greatest, in both orders} -body {
    list [ragbias::cv::dip {0 1 2 3 4 5 6} {0 4 8 9 10 14 15}] [ragbias::cv::dip {0 1 2 3 4 5 6} {0 1 5 6 7 11 15}]
} -result {0.25 0.25}

test cv-5.2 {peaks under half of the greatest are left out, and unequal peaks count in both orders} -body {
    list [ragbias::cv::peaks {0 0.4 0.1 0 1 4 1 2 3 1 0} 0.5] [ragbias::cv::peaks {0 1 3 2 1 4 1 0 0.1 0.4 0} 0.5]
} -result {{5 8} {2 5}}

test cv-5.3 {a small transition out on a tail does not set the dip} -body {
    # the two transitions of 5.6 at a = 3.178322 give 0.305; a tenth-size one 5.5 V1 below them would give a
    # valley of nearly zero if it counted
    set volts [grid -0.8 0.0005 3001]
    set main [tanh_curve $volts 14e-15 8e-15 0.1 [list 0.2 [expr {0.2 + 0.3178322}]]]
    set bump [tanh_curve $volts 0.0 0.8e-15 0.1 -0.35]
    format %.3f [ragbias::cv::dip $volts [lmap a $main b $bump {expr {$a + $b}}]]
} -result 0.305

test cv-5.7 {a single peak has no dip, which counts as 1} -body {
    set volts [grid -1.0 0.01 201]
    ragbias::cv::dip $volts [tanh_curve $volts 14e-15 8e-15 0.1 0.0]
} -result 1.0

test cv-5.4 {a curve that falls between its peaks gives a negative dip} -body {
    ragbias::cv::dip {0 1 2 3 4 5 6} {0 4 8 7 6 10 14}
} -result -0.25

test cv-5.5 {a curve that never rises has no peak} -body {
    user_error {ragbias::cv::dip {0 1 2 3 4} {5 4 3 2 1}}
} -result {the curve never rises, so it has no peak of dC/dV}

test cv-5.6 {two tanh curves just inside and just outside a dip of 0.30, against its closed form} -body {
    # sech^2(x) + sech^2(x - a) peaks near x = 0 at 1 + sech^2(a) and dips to 2 sech^2(a/2) midway, so the dip
    # is 2 sech^2(a/2) / (1 + sech^2(a)): 0.305015 at a = 3.178322 and 0.295012 at a = 3.215035
    set volts [grid -0.5 0.0005 2001]
    lmap a {3.178322 3.215035} {
        format %.3f [ragbias::cv::dip $volts [tanh_curve $volts 14e-15 8e-15 0.1 [list 0.2 [expr {0.2 + 0.1 * $a}]]]]
    }
} -result {0.305 0.295}

# The bench's curve against a second computation
test cv-6.1 {the figures of the bench's curve at tt against a second computation} -body {
    # numpy.gradient for the slopes and its own crossing search gave 3.455451, 0.268710 and 0.423826 on tt.data
    set curve [ragbias::cv::read [file join $fixtures tt.data]]
    set figures [ragbias::cv::figures [dict get $curve volts] [dict get $curve block] [dict get $curve bank]]
    lmap {name value} {width_ratio 3.455451 slope_ratio 0.268710 dip 0.423826} {
        expr {abs([dict get $figures $name] / $value - 1) < 1e-5}
    }
} -result {1 1 1}

# Rms error and tap error
test cv-7.1 {a prediction 1% of the swing above the curve is 1% off, read from a coarser table} -body {
    set volts [grid 0.0 0.1 11]
    set caps [lmap volt $volts {expr {10.0 * $volt}}]
    set table [list {0.0 0.5 1.0} {0.1 5.1 10.1}]
    format %.6f [ragbias::cv::rms_error $table $volts $caps]
} -result 1.000000

test cv-7.2 {a prediction whose table does not reach the sweep fails} -body {
    user_error {ragbias::cv::rms_error {{0.0 0.5} {0 5}} {0.0 0.5 1.0} {0 5 10}}
} -result {1 V lies outside the table's 0 to 0.5 V}

test cv-7.3 {a flat simulated curve fails} -body {
    user_error {ragbias::cv::rms_error {{0.0 1.0} {0 5}} {0.0 0.5 1.0} {3 3 3}}
} -result {the simulated curve is flat, so it has no swing}

test cv-7.4 {the worst of two unequal tap errors, in both orders} -body {
    list [ragbias::cv::tap_error {1.0 2.0} {1.03 2.02}] [ragbias::cv::tap_error {2.0 1.0} {2.02 1.03}]
} -match glob -result {3.0000000000000027 3.0000000000000027}

test cv-7.5 {taps just inside and just outside 5%} -body {
    list [format %.3f [ragbias::cv::tap_error {0.375 2.025} {0.39356 2.025}]] [format %.3f [ragbias::cv::tap_error {0.375 2.025} {0.375 2.12645}]]
} -result {4.949 5.010}

test cv-7.6 {unequal tap counts fail} -body {
    user_error {ragbias::cv::tap_error {0.375 0.925} {0.375}}
} -result {2 predicted taps against 1 simulated ones}

test cv-7.7 {a tap predicted at zero fails} -body {
    user_error {ragbias::cv::tap_error {0.0 0.925} {0.375 0.925}}
} -result {a predicted tap of 0.0 V is not positive}

# The bench scripts
proc post {script folder} {
    global root env
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root bench $script] 2>@1} output]
    set env(SIGNOFF_DIR) $saved
    return [list $status $output]
}

test cv-8.1 {the cv bench's script prints the three figures of a run} -body {
    set folder [makeDirectory cv-run]
    file copy -force [file join $fixtures tt.data] [file join $folder cv.data]
    post distributor_cv.tcl $folder
} -result {0 {width_ratio = 3.455451
slope_ratio = 0.268710
dip = 0.423826}}

test cv-8.2 {the cv bench's script fails on a truncated table} -body {
    set folder [makeDirectory cv-truncated]
    file copy -force [file join $cases truncated.data] [file join $folder cv.data]
    post distributor_cv.tcl $folder
} -match glob -result {1 {distributor_cv: */cv.data line 5 has 3 columns, not 4*}}

test cv-8.3 {the proof bench's script prints the taps' and the curve's errors of the extracted block against the record} -body {
    set folder [makeDirectory proof-run]
    file copy -force [file join $fixtures tt_extracted.data] [file join $folder cv.data]
    file copy -force [file join $fixtures tt_extracted_taps.data] [file join $folder taps.data]
    lassign [post distributor_proof.tcl $folder] status output
    list $status [regexp {^tap_error_pct = 0\.049\d+\ncv_error_pct = 1\.26\d+$} $output]
} -result {0 1}

test cv-8.4 {the proof bench's script fails without the taps} -body {
    set folder [makeDirectory proof-no-taps]
    file copy -force [file join $fixtures tt.data] [file join $folder cv.data]
    post distributor_proof.tcl $folder
} -match glob -result {1 {distributor_proof: */taps.data: no such file*}}

cleanupTests
