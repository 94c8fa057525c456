# ragbias fits

namespace eval ragbias::fit {
    # Boltzmann constant over the electron charge, V/K
    variable k_over_q 8.617333262e-5

    # Points at the start of the forward window that set its low-current slope
    variable reference_slopes 5

    # Least points in a forward window
    variable least_points 5
}

proc ragbias::fit::thermal_voltage {temp} {
    variable k_over_q
    return [expr {$k_over_q * ($temp + 273.15)}]
}

proc ragbias::fit::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {!$count} {
        error "median of nothing"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Least-squares straight line
proc ragbias::fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        ragbias::fail "a straight line needs two or more points in pairs, not [llength $xs] and [llength $ys]"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        ragbias::fail "a straight line needs two different abscissae"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Check a forward sweep
proc ragbias::fit::sweep {volts currents} {
    if {[llength $volts] != [llength $currents] || [llength $volts] < 8} {
        ragbias::fail "a forward sweep needs 8 or more points of voltage and current, not [llength $volts] and [llength $currents]"
    }
    set previous -Inf
    foreach volt $volts current $currents {
        if {![string is double -strict $volt] || ![string is double -strict $current] || $current <= 0 || $volt <= $previous} {
            ragbias::fail "a forward sweep needs rising voltages and positive currents, not $volt V at $current A"
        }
        set previous $volt
    }
}

# Ideal-diode logarithm, ln of I / (1 - exp(-V / n Vt))
proc ragbias::fit::ideal_log {volt current n vt} {
    return [expr {log($current / (1.0 - exp(-$volt / ($n * $vt))))}]
}

# Is and n over points first to last of a sweep
proc ragbias::fit::exponential {volts currents temp first last {n 1.0}} {
    set vt [thermal_voltage $temp]
    set window_volts [lrange $volts $first $last]
    set window_currents [lrange $currents $first $last]

    # Refit with the ideality just found until it settles
    for {set pass 0} {$pass < 50} {incr pass} {
        set logs [lmap volt $window_volts current $window_currents {ideal_log $volt $current $n $vt}]
        lassign [line $window_volts $logs] slope intercept
        if {$slope <= 0} {
            ragbias::fail "the forward sweep does not rise between [lindex $volts $first] and [lindex $volts $last] V"
        }
        set next [expr {1.0 / ($slope * $vt)}]
        if {abs($next - $n) < 1e-9} {
            break
        }
        set n $next
    }
    return [dict create is [expr {exp($intercept)}] n $next \
        window [list [lindex $volts $first] [lindex $volts $last]] points [expr {$last - $first + 1}]]
}

# Ideality between two points, solved from the ideal-diode law so that the -1 term bends nothing
proc ragbias::fit::local_ideality {volt1 current1 volt2 current2 vt} {
    set target [expr {log($current2 / $current1)}]
    set low 0.3
    set high 10.0
    set gap_low [expr {log((exp($volt2 / ($low * $vt)) - 1) / (exp($volt1 / ($low * $vt)) - 1)) - $target}]
    set gap_high [expr {log((exp($volt2 / ($high * $vt)) - 1) / (exp($volt1 / ($high * $vt)) - 1)) - $target}]
    if {$gap_low * $gap_high > 0} {
        return ""
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set gap [expr {log((exp($volt2 / ($middle * $vt)) - 1) / (exp($volt1 / ($middle * $vt)) - 1)) - $target}]
        if {($gap > 0) == ($gap_low > 0)} {
            set low $middle
            set gap_low $gap
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Is and n from 3kT/q to where the local slope leaves its low-current value
proc ragbias::fit::forward {volts currents temp {tolerance 0.005}} {
    variable reference_slopes
    variable least_points
    sweep $volts $currents
    set vt [thermal_voltage $temp]

    # Start at the first point at or above 3kT/q
    set first -1
    foreach volt $volts {
        incr first
        if {$volt >= 3 * $vt} {
            break
        }
    }
    if {[lindex $volts $first] < 3 * $vt || $first == 0} {
        ragbias::fail "the forward sweep must start below and reach above 3kT/q ([format %.4f [expr {3 * $vt}]] V)"
    }

    # Local ideality from each point to the one below
    set local {}
    for {set index $first} {$index < [llength $volts]} {incr index} {
        lappend local [local_ideality [lindex $volts $index-1] [lindex $currents $index-1] \
            [lindex $volts $index] [lindex $currents $index] $vt]
    }
    if {[llength $local] < $least_points} {
        ragbias::fail "the forward sweep has fewer than $least_points points above 3kT/q"
    }
    set reference [lrange $local 0 $reference_slopes-1]
    if {"" in $reference} {
        ragbias::fail "the forward sweep is no diode at 3kT/q (no ideality between 0.3 and 10 fits it)"
    }
    set low [median $reference]

    # Walk up until the ideality leaves the band
    set end [expr {$first - 1}]
    foreach ideality $local {
        if {$ideality eq "" || abs($ideality - $low) > $tolerance * $low} {
            break
        }
        incr end
    }
    if {$end - $first + 1 < $least_points} {
        ragbias::fail "the forward sweep has no straight part above 3kT/q (its slope leaves its low-current value at [lindex $volts $end+1] V)"
    }
    return [exponential $volts $currents $temp $first $end $low]
}

# Junction law CT = Cj / (1 + VR/Vbi)^mj + Cp
proc ragbias::fit::capacitance {fit reverse} {
    dict with fit {}
    return [expr {$cj / (1.0 + $reverse / $vbi) ** $mj + $cp}]
}

# Solve a small linear system by Gaussian elimination with pivoting
proc ragbias::fit::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            return ""
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Residuals and Jacobian of the junction law in Cj, log Vbi, mj and Cp
proc ragbias::fit::junction_terms {reverses capacitances parameters free} {
    lassign $parameters cj log_vbi mj cp
    set vbi [expr {exp($log_vbi)}]
    set residuals {}
    set jacobian {}
    foreach reverse $reverses capacitance $capacitances {
        set base [expr {1.0 + $reverse / $vbi}]
        set shape [expr {$base ** (-$mj)}]
        lappend residuals [expr {$cj * $shape + $cp - $capacitance}]
        set row [list $shape [expr {$cj * $shape * $mj * $reverse / $vbi / $base}] [expr {-$cj * $shape * log($base)}] 1.0]
        lappend jacobian [lmap index $free {lindex $row $index}]
    }
    return [list $residuals $jacobian]
}

proc ragbias::fit::squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Levenberg-Marquardt descent over the free parameters
proc ragbias::fit::junction_descent {reverses capacitances parameters free} {
    set damping 1e-3
    set count [llength $free]
    lassign [junction_terms $reverses $capacitances $parameters $free] residuals jacobian
    set cost [squares $residuals]
    for {set step 0} {$step < 200} {incr step} {
        # Form the normal equations
        set normal {}
        set gradient {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                set sum 0.0
                foreach line $jacobian {
                    set sum [expr {$sum + [lindex $line $i] * [lindex $line $j]}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach line $jacobian value $residuals {
                set sum [expr {$sum - [lindex $line $i] * $value}]
            }
            lappend gradient $sum
        }

        # Raise the damping until a step lowers the cost
        set moved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < $count} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1 + $damping)}]
            }
            set change [solve $damped $gradient]
            set trial $parameters
            foreach index $free delta $change {
                lset trial $index [expr {[lindex $trial $index] + $delta}]
            }
            set mj [lindex $trial 2]
            if {$change ne "" && $mj > 0.001 && $mj < 0.999 && abs([lindex $trial 1]) < 5} {
                lassign [junction_terms $reverses $capacitances $trial $free] trial_residuals trial_jacobian
                set trial_cost [squares $trial_residuals]
                if {$trial_cost < $cost} {
                    set moved [expr {$cost - $trial_cost > 1e-10 * $cost}]
                    set parameters $trial
                    set residuals $trial_residuals
                    set jacobian $trial_jacobian
                    set cost $trial_cost
                    set damping [expr {max($damping / 10, 1e-9)}]
                    break
                }
            }
            set damping [expr {$damping * 10}]
        }
        if {!$moved} {
            break
        }
    }
    return [list $parameters $cost]
}

# Fit the junction law to a reverse C-V sweep, capacitances in F
proc ragbias::fit::junction {reverses capacitances} {
    if {[llength $reverses] != [llength $capacitances] || [llength $reverses] < 6} {
        ragbias::fail "a C-V sweep needs 6 or more points of reverse voltage and capacitance, not [llength $reverses] and [llength $capacitances]"
    }
    foreach reverse $reverses capacitance $capacitances {
        if {![string is double -strict $reverse] || ![string is double -strict $capacitance] || $reverse < 0 || $capacitance <= 0} {
            ragbias::fail "a C-V sweep needs reverse voltages of zero or more and positive capacitances, not $capacitance F at $reverse V"
        }
    }

    # Work in fF so that residuals stay far from underflow
    set scaled [lmap capacitance $capacitances {expr {$capacitance * 1e15}}]
    set zero [lindex $scaled 0]

    # Descend from the first start that fits within 0.5%, holding Cp at zero where it would go negative
    set best {}
    foreach {vbi mj} {0.7 0.35 0.4 0.2 1.5 0.5 0.3 0.6} {
        set start [list [expr {0.9 * $zero}] [expr {log($vbi)}] $mj [expr {0.1 * $zero}]]
        lassign [junction_descent $reverses $scaled $start {0 1 2 3}] parameters cost
        if {[lindex $parameters 3] < 0} {
            lset start 3 0.0
            lassign [junction_descent $reverses $scaled $start {0 1 2}] parameters cost
        }
        if {$best eq "" || $cost < [lindex $best 1]} {
            set best [list $parameters $cost]
        }
        if {sqrt($cost / [llength $reverses]) < 0.005 * $zero} {
            break
        }
    }
    lassign $best parameters cost
    lassign $parameters cj log_vbi mj cp
    return [dict create cj [expr {$cj * 1e-15}] mj $mj vbi [expr {exp($log_vbi)}] cp [expr {$cp * 1e-15}] \
        rms [expr {sqrt($cost / [llength $reverses]) * 1e-15}]]
}

# One-port de-embedding, after the dissertation's equations 2-15 to 2-20
proc ragbias::fit::deembed {frequency diode open short} {
    # Complex numbers as {real imaginary}
    set zd [csub $diode $short]
    set zo [csub $open $short]
    set y [csub [cinv $zd] [cinv $zo]]
    set z [cinv $y]
    lassign $z real imaginary
    set pi [expr {acos(-1)}]
    return [dict create rs $real cj [expr {-1.0 / (2 * $pi * $frequency * $imaginary)}]]
}

# Frequency where the Q of a capacitive one-port falls through 1, by log interpolation
proc ragbias::fit::unity_quality {frequencies impedances} {
    if {[llength $frequencies] != [llength $impedances] || [llength $frequencies] < 2} {
        ragbias::fail "a Q sweep needs two or more frequencies with an impedance each"
    }
    set previous {}
    foreach frequency $frequencies impedance $impedances {
        lassign $impedance resistance reactance
        if {![string is double -strict $frequency] || $frequency <= 0 || ![string is double -strict $resistance]
                || ![string is double -strict $reactance] || $resistance <= 0 || $reactance >= 0} {
            ragbias::fail "a Q sweep needs rising frequencies and impedances of positive resistance and negative reactance, not $impedance ohm at $frequency Hz"
        }
        set quality [expr {-$reactance / $resistance}]
        if {$previous ne ""} {
            lassign $previous low_frequency low_quality
            if {$frequency <= $low_frequency} {
                ragbias::fail "a Q sweep needs rising frequencies, not $frequency Hz after $low_frequency Hz"
            }
            if {$low_quality > 1 && $quality <= 1} {
                set fraction [expr {log($low_quality) / (log($low_quality) - log($quality))}]
                return [expr {exp(log($low_frequency) + $fraction * (log($frequency) - log($low_frequency)))}]
            }
        }
        set previous [list $frequency $quality]
    }
    ragbias::fail "Q never falls through 1 between [lindex $frequencies 0] and [lindex $frequencies end] Hz"
}

proc ragbias::fit::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc ragbias::fit::cinv {a} {
    lassign $a real imaginary
    set magnitude [expr {$real * $real + $imaginary * $imaginary}]
    if {$magnitude == 0} {
        ragbias::fail "de-embedding met a zero impedance"
    }
    return [list [expr {$real / $magnitude}] [expr {-$imaginary / $magnitude}]]
}
