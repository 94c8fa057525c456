# ragbias figures of a composite C-V curve
source [file join $::ragbias::library wave.tcl]

namespace eval ragbias::cv {
    # The width's levels, as shares of the bank's swing from its least capacitance
    variable low_share 0.1
    variable high_share 0.9

    # A peak of dC/dV counts for the dip when it reaches this share of the greatest
    variable peak_share 0.5

    # Fewest points of a sweep
    variable least_points 5
}

# Read the cv bench's table: a row a point, with the frequency, rf's voltage, the block's and the bank's capacitance
proc ragbias::cv::read {path} {
    variable least_points
    set table [ragbias::wave::read $path {volts block bank}]
    set volts [dict get $table volts]
    if {[llength $volts] < $least_points} {
        ragbias::fail "$path holds [llength $volts] points, fewer than $least_points"
    }
    foreach volt $volts c_block [dict get $table block] c_bank [dict get $table bank] {
        if {$c_block <= 0 || $c_bank <= 0} {
            ragbias::fail "$path gives a capacitance that is not positive at $volt V"
        }
        if {[info exists last] && $volt <= $last} {
            ragbias::fail "$path: the sweep does not rise at $volt V"
        }
        set last $volt
    }
    return [dict create volts $volts block [dict get $table block] bank [dict get $table bank]]
}

# The 10% and 90% levels of a curve's swing, {low high}
proc ragbias::cv::levels {caps} {
    variable low_share
    variable high_share
    set least [tcl::mathfunc::min {*}$caps]
    set most [tcl::mathfunc::max {*}$caps]
    if {$most <= $least} {
        ragbias::fail "the curve is flat, so it has no levels"
    }
    return [list [expr {$least + $low_share * ($most - $least)}] [expr {$least + $high_share * ($most - $least)}]]
}

# Voltage of the first or last crossing of a level, from either side, interpolated between points
proc ragbias::cv::crossing {volts caps level which} {
    set count [llength $volts]
    if {$which eq "first"} {
        set indices {}
        for {set index 0} {$index < $count - 1} {incr index} {
            lappend indices $index
        }
    } elseif {$which eq "last"} {
        set indices {}
        for {set index [expr {$count - 2}]} {$index >= 0} {incr index -1} {
            lappend indices $index
        }
    } else {
        ragbias::fail "a crossing is first or last, not '$which'"
    }
    foreach index $indices {
        set a [lindex $caps $index]
        set b [lindex $caps $index+1]
        if {($a < $level) != ($b < $level)} {
            set va [lindex $volts $index]
            set vb [lindex $volts $index+1]
            return [expr {$va + double($level - $a) / ($b - $a) * ($vb - $va)}]
        }
    }
    ragbias::fail [format "the curve never crosses %.4g F between %g and %g V" $level [lindex $volts 0] [lindex $volts end]]
}

# Width from the first crossing of the low level to the last crossing of the high one
proc ragbias::cv::width {volts caps low high} {
    set width [expr {[crossing $volts $caps $high last] - [crossing $volts $caps $low first]}]
    if {$width <= 0} {
        ragbias::fail [format "the curve crosses its high level last %.4g V before it first crosses its low one" [expr {-$width}]]
    }
    return $width
}

# dC/dV at every point: central differences inside, one-sided at the ends
proc ragbias::cv::slopes {volts caps} {
    set count [llength $volts]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {max($index - 1, 0)}]
        set right [expr {min($index + 1, $count - 1)}]
        lappend result [expr {double([lindex $caps $right] - [lindex $caps $left]) / ([lindex $volts $right] - [lindex $volts $left])}]
    }
    return $result
}

# Indices of the peaks of a list that reach a share of its greatest value
proc ragbias::cv::peaks {values share} {
    set greatest [tcl::mathfunc::max {*}$values]
    set count [llength $values]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set value [lindex $values $index]
        set left [expr {$index > 0 ? [lindex $values $index-1] : -Inf}]
        set right [expr {$index < $count - 1 ? [lindex $values $index+1] : -Inf}]
        if {$value >= $left && $value > $right && $value >= $share * $greatest} {
            lappend result $index
        }
    }
    return $result
}

# Least dC/dV between the outermost peaks over the greatest; 1 for a single peak
proc ragbias::cv::dip {volts caps} {
    variable peak_share
    set slopes [slopes $volts $caps]
    set greatest [tcl::mathfunc::max {*}$slopes]
    if {$greatest <= 0} {
        ragbias::fail "the curve never rises, so it has no peak of dC/dV"
    }
    set peaks [peaks $slopes $peak_share]
    set least [tcl::mathfunc::min {*}[lrange $slopes [lindex $peaks 0] [lindex $peaks end]]]
    return [expr {double($least) / $greatest}]
}

# Width ratio, slope ratio and dip of a composite against its bank, with the levels from the bank
proc ragbias::cv::figures {volts block bank} {
    lassign [levels $bank] low high
    set bank_slope [tcl::mathfunc::max {*}[slopes $volts $bank]]
    if {$bank_slope <= 0} {
        ragbias::fail "the bank's curve never rises"
    }
    return [dict create \
        width_ratio [expr {[width $volts $block $low $high] / [width $volts $bank $low $high]}] \
        slope_ratio [expr {[tcl::mathfunc::max {*}[slopes $volts $block]] / $bank_slope}] \
        dip [dip $volts $block]]
}

# Linear interpolation of a table at x, inside its range
proc ragbias::cv::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        ragbias::fail "a table of [llength $xs] voltages and [llength $ys] capacitances cannot be interpolated"
    }
    set tolerance [expr {1e-9 * (abs([lindex $xs end]) + abs([lindex $xs 0]) + 1)}]
    if {$x < [lindex $xs 0] - $tolerance || $x > [lindex $xs end] + $tolerance} {
        ragbias::fail [format "%g V lies outside the table's %g to %g V" $x [lindex $xs 0] [lindex $xs end]]
    }
    for {set index 0} {$index < $count - 2 && [lindex $xs $index+1] < $x} {incr index} {}
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    if {$x1 <= $x0} {
        ragbias::fail "the table's voltages do not rise at $x1 V"
    }
    set y0 [lindex $ys $index]
    return [expr {$y0 + double([lindex $ys $index+1] - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Rms difference of a predicted curve {volts caps} from a simulated one, in % of the simulated swing
proc ragbias::cv::rms_error {predicted volts caps} {
    lassign $predicted table_volts table_caps
    set swing [expr {[tcl::mathfunc::max {*}$caps] - [tcl::mathfunc::min {*}$caps]}]
    if {$swing <= 0} {
        ragbias::fail "the simulated curve is flat, so it has no swing"
    }
    set sum 0.0
    foreach volt $volts cap $caps {
        set sum [expr {$sum + ([interpolate $table_volts $table_caps $volt] - $cap) ** 2}]
    }
    return [expr {100 * sqrt($sum / [llength $volts]) / $swing}]
}

# Worst error of simulated taps against predicted ones, in % of the prediction
proc ragbias::cv::tap_error {predicted simulated} {
    if {[llength $predicted] == 0 || [llength $predicted] != [llength $simulated]} {
        ragbias::fail "[llength $predicted] predicted taps against [llength $simulated] simulated ones"
    }
    set worst 0.0
    foreach want $predicted got $simulated {
        if {$want <= 0} {
            ragbias::fail "a predicted tap of $want V is not positive"
        }
        set worst [expr {max($worst, 100.0 * abs($got - $want) / $want)}]
    }
    return $worst
}
