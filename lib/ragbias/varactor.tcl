# ragbias varactor fit
foreach part {card fit spice record} {
    source [file join $::ragbias::library $part.tcl]
}

namespace eval ragbias::varactor {
    # Frequencies of the C-V sweep and of the one-port, Hz
    variable cv_frequency 1e6
    variable port_frequency 1e9

    # Bias step of the C-V sweep, V
    variable step 0.02

    # Exponents of the reweighted fits that approach the least worst deviation
    variable exponents {4 8}
    variable reweights 12

    # Worst deviation of C(V) that the model check allows, % of the kit's Cmax
    variable allowed 3.0

    # Verilog-A view, filled in by the tool
    variable template {// @MODULE@: fitted charge model of @DEVICE@, written by ragbias varactor fit
// @SOURCE@
`include "disciplines.vams"

module @MODULE@(gate, well);
    inout gate, well;
    electrical gate, well, inner;
    parameter real c0 = @C0@;
    parameter real c1 = @C1@;
    parameter real v0 = @V0@;
    parameter real v1 = @V1@ from (0:inf);
    parameter real rlow = @RLOW@ from (0:inf);
    parameter real rhigh = @RHIGH@ from (0:inf);
    real v, x, q, r;

    analog begin
        // ln(cosh(x)) written so that it cannot overflow
        v = V(gate, inner);
        x = (v - v0) / v1;
        q = c0 * v + c1 * v1 * (abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2));

        // series resistance from its value at least capacitance to its value at most
        r = 0.5 * (rlow + rhigh) + 0.5 * (rhigh - rlow) * tanh(x);

        I(gate, inner) <+ ddt(q);
        I(inner, well) <+ V(inner, well) / r;
    end
endmodule
}
}

# Fitted capacitance and charge, p = {c0 c1 v0 v1}
proc ragbias::varactor::capacitance {p volt} {
    lassign $p c0 c1 v0 v1
    return [expr {$c0 + $c1 * tanh(($volt - $v0) / $v1)}]
}

proc ragbias::varactor::charge {p volt} {
    lassign $p c0 c1 v0 v1
    set x [expr {abs(($volt - $v0) / $v1)}]
    return [expr {$c0 * $volt + $c1 * $v1 * ($x + log(1.0 + exp(-2.0 * $x)) - log(2.0))}]
}

# Charge of a sweep by the trapezoid rule, zero at its first point
proc ragbias::varactor::integrate {volts capacitances} {
    set charges [list 0.0]
    set sum 0.0
    for {set index 1} {$index < [llength $volts]} {incr index} {
        set sum [expr {$sum + 0.5 * ([lindex $capacitances $index] + [lindex $capacitances $index-1]) * ([lindex $volts $index] - [lindex $volts $index-1])}]
        lappend charges $sum
    }
    return $charges
}

# Check a sweep: rising biases and positive capacitances, paired
proc ragbias::varactor::check_sweep {volts capacitances} {
    if {[llength $volts] != [llength $capacitances] || [llength $volts] < 8} {
        ragbias::fail "a C-V sweep needs eight or more biases with a capacitance each, not [llength $volts] biases and [llength $capacitances] capacitances"
    }
    set previous ""
    foreach volt $volts capacitance $capacitances {
        if {![string is double -strict $volt] || ![string is double -strict $capacitance]
                || [catch {expr {double($volt) + double($capacitance) == Inf || $capacitance <= 0}} bad] || $bad} {
            ragbias::fail "a C-V sweep needs numbers and positive capacitances, not $capacitance F at $volt V"
        }
        if {$previous ne "" && $volt <= $previous} {
            ragbias::fail "a C-V sweep needs rising biases, not $volt V after $previous V"
        }
        set previous $volt
    }
}

proc ragbias::varactor::extremes {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Worst difference of a model's C(V) from the kit's, in % of the kit's Cmax, and the bias where it falls
proc ragbias::varactor::deviation {volts kit model} {
    check_sweep $volts $kit
    check_sweep $volts $model
    set cmax [lindex [extremes $kit] 1]
    set worst -1.0
    set where ""
    foreach volt $volts reference $kit value $model {
        set difference [expr {100.0 * abs($value - $reference) / $cmax}]
        if {$difference > $worst} {
            set worst $difference
            set where $volt
        }
    }
    return [list $worst $where]
}

# Difference of the two Cmax/Cmin ratios over the same biases, in % of the kit's
proc ragbias::varactor::ratio_error {kit model} {
    lassign [extremes $kit] low high
    set kit_ratio [expr {$high / $low}]
    lassign [extremes $model] low high
    set model_ratio [expr {$high / $low}]
    return [list [expr {100.0 * abs($model_ratio - $kit_ratio) / $kit_ratio}] $kit_ratio $model_ratio]
}

# First guess of the tanh from the sweep's levels and its 10% to 90% width
proc ragbias::varactor::guess {volts capacitances} {
    lassign [extremes $capacitances] low high
    set rising [expr {[lindex $capacitances end] >= [lindex $capacitances 0]}]
    set crossings {}
    foreach fraction {0.1 0.5 0.9} {
        set level [expr {$low + $fraction * ($high - $low)}]
        set found ""
        for {set index 1} {$index < [llength $volts] && $found eq ""} {incr index} {
            set a [lindex $capacitances $index-1]
            set b [lindex $capacitances $index]
            if {($a - $level) * ($b - $level) <= 0 && $a != $b} {
                set va [lindex $volts $index-1]
                set found [expr {$va + ($level - $a) / ($b - $a) * ([lindex $volts $index] - $va)}]
            }
        }
        lappend crossings $found
    }
    lassign $crossings v10 v50 v90
    set span [expr {[lindex $volts end] - [lindex $volts 0]}]
    if {$v50 eq ""} {
        set v50 [expr {0.5 * ([lindex $volts 0] + [lindex $volts end])}]
    }
    set width [expr {$v10 ne "" && $v90 ne "" ? abs($v90 - $v10) : 0.1 * $span}]
    set width [expr {max($width, 0.01 * $span)}]
    set sign [expr {$rising ? 1.0 : -1.0}]
    return [list [expr {0.5 * ($high + $low)}] [expr {$sign * 0.5 * ($high - $low)}] $v50 [expr {$width / 2.197}]]
}

# Weighted least squares of the tanh by Levenberg-Marquardt, on capacitances scaled to order one
proc ragbias::varactor::descend {volts capacitances weights p} {
    set damping 1e-3
    set cost [weighted_cost $volts $capacitances $weights $p]
    for {set round 0} {$round < 200} {incr round} {
        lassign $p c0 c1 v0 v1

        # Normal equations of the weighted residuals
        set matrix [lrepeat 4 [lrepeat 4 0.0]]
        set gradient [lrepeat 4 0.0]
        foreach volt $volts capacitance $capacitances weight $weights {
            set x [expr {($volt - $v0) / $v1}]
            set t [expr {tanh($x)}]
            set s [expr {1.0 - $t * $t}]
            set residual [expr {$c0 + $c1 * $t - $capacitance}]
            set row [list 1.0 $t [expr {-$c1 * $s / $v1}] [expr {-$c1 * $s * $x / $v1}]]
            for {set i 0} {$i < 4} {incr i} {
                set ri [lindex $row $i]
                lset gradient $i [expr {[lindex $gradient $i] + $weight * $ri * $residual}]
                for {set j $i} {$j < 4} {incr j} {
                    lset matrix $i $j [expr {[lindex $matrix $i $j] + $weight * $ri * [lindex $row $j]}]
                }
            }
        }
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < $i} {incr j} {
                lset matrix $i $j [lindex $matrix $j $i]
            }
        }

        # Damp until a step lowers the cost
        set moved 0
        while {$damping < 1e10} {
            set damped $matrix
            for {set i 0} {$i < 4} {incr i} {
                lset damped $i $i [expr {[lindex $matrix $i $i] * (1.0 + $damping) + 1e-30}]
            }
            set step [ragbias::fit::solve $damped [lmap value $gradient {expr {-$value}}]]
            if {$step ne ""} {
                set trial [lmap value $p change $step {expr {$value + $change}}]
                if {[lindex $trial 3] > 0} {
                    set trial_cost [weighted_cost $volts $capacitances $weights $trial]
                    if {$trial_cost < $cost} {
                        set p $trial
                        set cost $trial_cost
                        set damping [expr {max($damping / 3.0, 1e-12)}]
                        set moved 1
                        break
                    }
                }
            }
            set damping [expr {$damping * 4.0}]
        }
        if {!$moved} {
            break
        }
        set largest 0.0
        foreach change $step value $p {
            set largest [expr {max($largest, abs($change) / max(abs($value), 1e-9))}]
        }
        if {$largest < 1e-10} {
            break
        }
    }
    return $p
}

proc ragbias::varactor::largest_error {volts capacitances p} {
    set largest 0.0
    foreach volt $volts capacitance $capacitances {
        set largest [expr {max($largest, abs([capacitance $p $volt] - $capacitance))}]
    }
    return $largest
}

proc ragbias::varactor::weighted_cost {volts capacitances weights p} {
    set sum 0.0
    foreach volt $volts capacitance $capacitances weight $weights {
        set residual [expr {[capacitance $p $volt] - $capacitance}]
        set sum [expr {$sum + $weight * $residual * $residual}]
    }
    return $sum
}

# Fit C(V) = C0 + C1 tanh((V - V0)/V1) for the least worst deviation: a least-squares start, then fits
# reweighted by the residual to a growing power, keeping whichever has the least worst deviation
proc ragbias::varactor::fit {volts capacitances} {
    variable exponents
    variable reweights
    check_sweep $volts $capacitances
    set scale [lindex [extremes $capacitances] 1]
    set scaled [lmap value $capacitances {expr {$value / $scale}}]
    set weights [lrepeat [llength $volts] 1.0]
    set p [descend $volts $scaled $weights [guess $volts $scaled]]
    set best [list [largest_error $volts $scaled $p] $p least-squares]
    foreach exponent $exponents {
        set p [lindex $best 1]
        for {set round 0} {$round < $reweights} {incr round} {
            set errors [lmap volt $volts value $scaled {expr {abs([capacitance $p $volt] - $value)}}]
            set largest [lindex [lsort -real $errors] end]
            if {$largest == 0} {
                break
            }

            # Floor the weights, so that no point is let go and the fit cannot wander where it is not held
            set weights [lmap error $errors {expr {max(($error / $largest) ** ($exponent - 2), 1e-4)}}]
            set p [descend $volts $scaled $weights $p]
            set worst [largest_error $volts $scaled $p]
            if {$worst < [lindex $best 0]} {
                set best [list $worst $p "reweighted, power $exponent"]
            }
        }
    }
    lassign $best worst p method
    lassign $p c0 c1 v0 v1
    return [dict create c0 [expr {$c0 * $scale}] c1 [expr {$c1 * $scale}] v0 $v0 v1 $v1 method $method]
}

proc ragbias::varactor::parameters {fit} {
    return [list [dict get $fit c0] [dict get $fit c1] [dict get $fit v0] [dict get $fit v1]]
}

# Rms difference of the fitted charge from the sweep's, in % of the sweep's charge swing
proc ragbias::varactor::charge_error {volts capacitances fit} {
    set p [parameters $fit]
    set charges [integrate $volts $capacitances]
    set origin [charge $p [lindex $volts 0]]
    set sum 0.0
    foreach volt $volts value $charges {
        set sum [expr {$sum + ([charge $p $volt] - $origin - $value) ** 2}]
    }
    lassign [extremes $charges] low high
    return [expr {100.0 * sqrt($sum / [llength $volts]) / ($high - $low)}]
}

# Biases of the sweep from vmin to vmax
proc ragbias::varactor::biases {vmin vmax} {
    variable step
    set count [expr {max(8, int(round(($vmax - $vmin) / $step)))}]
    set result {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [expr {$vmin + double($vmax - $vmin) * $index / $count}]
    }
    return $result
}

# Deck head shared by the runs
proc ragbias::varactor::head {title includes temp} {
    return [concat [list "* $title"] $includes [list ".option klu" ".temp $temp"]]
}

proc ragbias::varactor::control {} {
    return [list .control "set wr_singlescale" "set wr_vecnames" "option numdgt=15"]
}

# C-V sweep, one biased copy a point, with the well and the substrate terminal at AC ground
proc ragbias::varactor::cv_deck {includes temp device width length volts} {
    variable cv_frequency
    set lines [head "ragbias varactor fit: C-V sweep of $device" $includes $temp]
    set currents {}
    set index 0
    foreach volt $volts {
        lappend lines [format "Vbias%d gate%d 0 dc %.10g ac 1" $index $index $volt]
        lappend lines [format "Xvar%d gate%d 0 0 %s w=%.6g l=%.6g" $index $index $device $width $length]
        lappend currents i(Vbias$index)
        incr index
    }
    lappend lines {*}[control] "ac lin 1 $cv_frequency $cv_frequency" "wrdata cv.txt [join $currents]"
    return [concat $lines [ragbias::spice::finish]]
}

# One-port at the biases of least and most capacitance
proc ragbias::varactor::port_deck {includes temp device width length low high} {
    variable port_frequency
    set lines [head "ragbias varactor fit: one-port of $device at least and most capacitance" $includes $temp]
    foreach {tag volt} [list low $low high $high] {
        lappend lines [format "V%s gate_%s 0 dc %.10g ac 1" $tag $tag $volt]
        lappend lines [format "X%s gate_%s 0 0 %s w=%.6g l=%.6g" $tag $tag $device $width $length]
    }
    lappend lines {*}[control] "ac lin 1 $port_frequency $port_frequency" "wrdata port.txt i(Vlow) i(Vhigh)"
    return [concat $lines [ragbias::spice::finish]]
}

# The compiled model at a few biases, to show that ngspice loads it
proc ragbias::varactor::load_deck {osdi module volts} {
    variable cv_frequency
    set lines [list "* ragbias varactor fit: the compiled model in ngspice" ".model fitted $module"]
    set currents {}
    set index 0
    foreach volt $volts {
        lappend lines [format "Vbias%d gate%d 0 dc %.10g ac 1" $index $index $volt] "Nvar$index gate$index 0 fitted"
        lappend currents i(Vbias$index)
        incr index
    }
    lappend lines .control "pre_osdi [file normalize $osdi]" "set wr_singlescale" "set wr_vecnames" "option numdgt=15"
    lappend lines "ac lin 1 $cv_frequency $cv_frequency" "wrdata load.txt [join $currents]"
    return [concat $lines [ragbias::spice::finish]]
}

# Capacitances from the AC currents of one row of a wrdata table
proc ragbias::varactor::capacitances {row frequency} {
    set pi [expr {acos(-1)}]
    return [lmap {real imaginary} [lrange $row 1 end] {expr {-$imaginary / (2 * $pi * $frequency)}}]
}

# Module name of a device's view
proc ragbias::varactor::module {device} {
    return ragbias_[regsub {^sky130_fd_pr__} $device {}]
}

# Verilog-A text of a fit
proc ragbias::varactor::view {device source fit rlow rhigh} {
    variable template
    set map [list @MODULE@ [module $device] @DEVICE@ $device @SOURCE@ $source \
        @C0@ [format %.8e [dict get $fit c0]] @C1@ [format %.8e [dict get $fit c1]] \
        @V0@ [format %.8e [dict get $fit v0]] @V1@ [format %.8e [dict get $fit v1]] \
        @RLOW@ [format %.8e $rlow] @RHIGH@ [format %.8e $rhigh]]
    return [string map $map $template]
}

# Compile a view with OpenVAF
proc ragbias::varactor::compile {command source target} {
    if {[auto_execok openvaf] eq ""} {
        ragbias::fail "$command: openvaf is not on PATH, so $source cannot be compiled"
    }
    set log [file rootname $target].log
    file delete -force $target
    set status [catch {exec openvaf $source -o $target > $log 2>@1} message]
    if {$status || ![file isfile $target] || [file size $target] == 0} {
        ragbias::fail "$command: openvaf failed on $source, see $log"
    }
    return $log
}

# Command line of ragbias varactor fit
proc ragbias::varactor::main {arguments} {
    variable cv_frequency
    variable port_frequency
    variable allowed
    set command "varactor fit"
    set settings [ragbias::record::settings]
    set options [ragbias::options $command $arguments $settings]
    set device [dict get $options device]
    if {$device eq ""} {
        ragbias::fail "$command: -device D is required"
    }
    foreach name {w l} {
        set $name [ragbias::number $command -$name [dict get $options $name]]
        if {[set $name] <= 0} {
            ragbias::fail "$command: -$name must be above zero, not '[dict get $options $name]'"
        }
    }
    set vmin [ragbias::number $command -vmin [dict get $options vmin]]
    set vmax [ragbias::number $command -vmax [dict get $options vmax]]
    if {$vmin >= $vmax} {
        ragbias::fail "$command: -vmin ([format %g $vmin] V) must lie below -vmax ([format %g $vmax] V)"
    }
    set corner [dict get $options corner]
    set keep [dict get $options keep]
    if {$keep ni {0 1}} {
        ragbias::fail "$command: -keep must be 0 or 1, not '$keep'"
    }
    set started [clock milliseconds]
    set ragbias::spice::seconds 0.0
    set ragbias::spice::runs 0

    # Find the device in the corner's files
    set kit [ragbias::card::load $corner]
    if {[catch {ragbias::card::corner_device $kit $device} found trap]} {
        if {![catch {ragbias::card::Holder $kit $device}]} {
            ragbias::fail "$command: $device is not a kit varactor"
        }
        return -options $trap $found
    }
    set subckt [dict get $found subckt]
    set defaults [dict get $subckt defaults]
    if {![dict exists $defaults w] || ![dict exists $defaults l] || ![dict exists $subckt parameters cmax]} {
        ragbias::fail "$command: $device is not a kit varactor (its subcircuit takes no w and l or sets no cmax)"
    }
    set temp [dict get $options temp]
    if {$temp eq ""} {
        if {![dict exists $subckt parameters tref]} {
            ragbias::fail "$command: $device sets no tref, so give -temp"
        }
        set temp [ragbias::card::Calculate $kit [dict get $subckt parameters tref] {} {}]
    } else {
        set temp [ragbias::number $command -temp $temp]
    }
    set unit [format %gx%g $w $l]
    set includes [dict get $found includes]
    ragbias::say $command "$device, w [format %g $w] um, l [format %g $l] um, corner $corner, [format %g $temp] C, [format %g $vmin] to [format %g $vmax] V"
    if {[dict exists $subckt parameters ${device}__vgs_max]} {
        set limit [ragbias::card::Calculate $kit [dict get $subckt parameters ${device}__vgs_max] {} {}]
        if {max(abs($vmin), abs($vmax)) > $limit} {
            ragbias::say $command "the range passes the card's gate limit of [format %g $limit] V, so its ends are model, not safe operation"
        }
    }

    # Simulate, a run folder each
    set job [file join build runs varactor-[pid]-$corner-$unit]
    file delete -force $job
    set volts [biases $vmin $vmax]
    ragbias::say $command "C-V sweep of [llength $volts] biases at [format %g [expr {$cv_frequency / 1e6}]] MHz in [file join $job cv]"
    ragbias::spice::run $command [file join $job cv] cv [cv_deck $includes $temp $device $w $l $volts] {cv.txt}
    set rows [ragbias::spice::table $command [file join $job cv cv.txt] [expr {1 + 2 * [llength $volts]}]]
    set kit_caps [capacitances [lindex $rows 0] $cv_frequency]
    check_sweep $volts $kit_caps
    lassign [extremes $kit_caps] cmin cmax
    set low [lindex $volts [lsearch -exact -real $kit_caps $cmin]]
    set high [lindex $volts [lsearch -exact -real $kit_caps $cmax]]
    ragbias::say $command "one-port at [format %g [expr {$port_frequency / 1e9}]] GHz at [format %g $low] and [format %g $high] V in [file join $job port]"
    ragbias::spice::run $command [file join $job port] port [port_deck $includes $temp $device $w $l $low $high] {port.txt}
    set row [lindex [ragbias::spice::table $command [file join $job port port.txt] 5] 0]
    set resistances {}
    foreach {real imaginary} [lrange $row 1 end] {
        lappend resistances [lindex [ragbias::fit::cinv [list [expr {-$real}] [expr {-$imaginary}]]] 0]
    }
    lassign $resistances rlow rhigh
    if {$rlow <= 0 || $rhigh <= 0} {
        ragbias::fail "$command: the one-port gives a series resistance of [format %.4g $rlow] and [format %.4g $rhigh] ohm, see [file join $job port port.log]"
    }

    # Fit the sweep
    set fit [fit $volts $kit_caps]
    set p [parameters $fit]
    set model_caps [lmap volt $volts {capacitance $p $volt}]
    lassign [deviation $volts $kit_caps $model_caps] worst worst_volt
    lassign [ratio_error $kit_caps $model_caps] ratio_error kit_ratio model_ratio
    lassign [extremes $model_caps] model_cmin model_cmax
    set charge_error [charge_error $volts $kit_caps $fit]

    # Write and compile the Verilog-A view under temporary names
    set records [dict get $settings records]
    set name [ragbias::record::name $device $unit $corner]
    set record_path [file join $records $name.json]
    set va_folder [file join build va]
    file mkdir $va_folder
    set va_path [file join $va_folder $device.va]
    set osdi_path [file join $va_folder $device.osdi]
    set staging [file join $job va]
    file mkdir $staging
    set source "fitted at corner $corner, [format %g $temp] C, w [format %g $w] um, l [format %g $l] um, [format %g $vmin] to [format %g $vmax] V; record $record_path"
    set handle [open [file join $staging $device.va] w]
    puts -nonewline $handle [view $device $source $fit $rlow $rhigh]
    close $handle
    ragbias::say $command "compiling [file join $staging $device.va] with openvaf"
    compile $command [file join $staging $device.va] [file join $staging $device.osdi]

    # Load the compiled model at V0 and at the ends
    set checks [list $vmin [dict get $fit v0] $vmax]
    ragbias::spice::run $command [file join $job load] load [load_deck [file join $staging $device.osdi] [module $device] $checks] {load.txt}
    set loaded [capacitances [lindex [ragbias::spice::table $command [file join $job load load.txt] 7] 0] $cv_frequency]
    foreach volt $checks value $loaded {
        set expected [capacitance $p $volt]
        if {abs($value - $expected) > 1e-3 * abs($expected)} {
            ragbias::fail "$command: the compiled model gives [format %.4g $value] F at [format %g $volt] V against the fit's [format %.4g $expected] F, see [file join $job load load.log]"
        }
    }

    # Table
    set rows [list \
        [list C0 [format %.4f [expr {[dict get $fit c0] * 1e15}]] fF] \
        [list C1 [format %.4f [expr {[dict get $fit c1] * 1e15}]] fF] \
        [list V0 [format %.4f [dict get $fit v0]] V] \
        [list V1 [format %.4f [dict get $fit v1]] V] \
        [list Cmin [format %.4f [expr {$cmin * 1e15}]] fF] \
        [list Cmax [format %.4f [expr {$cmax * 1e15}]] fF] \
        [list Cmax/Cmin [format %.4f $kit_ratio] ""] \
        [list "Cmax/Cmin fit" [format %.4f $model_ratio] ""] \
        [list "Rs at Cmin" [format %.2f $rlow] ohm] \
        [list "Rs at Cmax" [format %.2f $rhigh] ohm] \
        [list "worst dC" [format %.3f $worst] "% of Cmax"] \
        [list "ratio error" [format %.3f $ratio_error] %] \
        [list "charge error" [format %.3f $charge_error] "% of swing, rms"]]
    puts [format "  %-14s %12s  %s" figure value unit]
    foreach row $rows {
        puts [format "  %-14s %12s  %s" {*}$row]
    }
    ragbias::say $command "fit: [dict get $fit method]; worst difference of C at [format %g $worst_volt] V"
    if {$worst > $allowed} {
        ragbias::say $command "the fit misses the model check's [format %g $allowed]% of Cmax by [format %.3f [expr {$worst - $allowed}]] points"
    }

    # Record, then the views, each renamed from its temporary name
    set text [json::write object \
        {*}[ragbias::record::words [list kind varactor device $device unit $unit corner $corner]] \
        {*}[ragbias::record::figures [list w_um $w l_um $l temp_c $temp vmin_v $vmin vmax_v $vmax \
            c0_f [dict get $fit c0] c1_f [dict get $fit c1] v0_v [dict get $fit v0] v1_v [dict get $fit v1] \
            cmin_f $cmin cmax_f $cmax ratio $kit_ratio model_cmin_f $model_cmin model_cmax_f $model_cmax model_ratio $model_ratio \
            rs_low_ohm $rlow rs_low_v $low rs_high_ohm $rhigh rs_high_v $high \
            worst_pct $worst worst_v $worst_volt ratio_error_pct $ratio_error charge_error_pct $charge_error \
            cv_frequency_hz $cv_frequency port_frequency_hz $port_frequency]] \
        method [ragbias::record::text [dict get $fit method]] \
        module [ragbias::record::text [module $device]] \
        va [ragbias::record::text $va_path] \
        osdi [ragbias::record::text $osdi_path] \
        sweep [json::write object volts_v [ragbias::record::numbers $volts] capacitance_f [ragbias::record::numbers $kit_caps]]]
    set temporary [ragbias::record::write $record_path $text]
    file rename -force [file join $staging $device.va] $va_path
    file rename -force [file join $staging $device.osdi] $osdi_path
    file rename -force $temporary $record_path
    ragbias::spice::release $command $job $keep
    ragbias::say $command "wrote $record_path, $va_path and $osdi_path"

    set total [expr {([clock milliseconds] - $started) / 1000.0}]
    ragbias::say $command [format "%d ngspice runs took %.2f s of %.2f s" $ragbias::spice::runs $ragbias::spice::seconds $total]
}
