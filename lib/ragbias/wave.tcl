# ragbias waveform measurements
namespace eval ragbias::wave {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Tell a finite decimal number
proc ragbias::wave::is_number {token} {
    variable number
    return [regexp $number $token]
}

# Read vectors that wrdata wrote
proc ragbias::wave::read {path names} {
    set count [llength $names]
    if {$count == 0} {
        ragbias::fail "$path: no vector names to read"
    }
    if {[llength [lsort -unique [linsert $names 0 time]]] != $count + 1} {
        ragbias::fail "$path: vector names must differ from each other and from time, not '[join $names]'"
    }

    # Load the text
    if {![file isfile $path]} {
        ragbias::fail "$path: no such file"
    }
    if {[catch {open $path} handle]} {
        ragbias::fail "$path: cannot read it ($handle)"
    }
    set text [::read $handle]
    close $handle

    # Collect the rows
    set times {}
    set width 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {![llength $tokens]} {
            continue
        }

        # Choose the layout from the first row
        if {$width == 0} {
            set width [llength $tokens]
            set picks {}
            if {$width == $count + 1} {
                for {set index 1} {$index < $width} {incr index} {
                    lappend picks $index
                }
            } elseif {$width == 2 * $count} {
                for {set index 1} {$index < $width} {incr index 2} {
                    lappend picks $index
                }
            } else {
                ragbias::fail "$path line $number has $width columns, which fit neither [expr {$count + 1}] (one time column) nor [expr {2 * $count}] (time and value pairs) for $count vectors"
            }
            set columns [lrepeat $count {}]
        }

        # Check the row
        if {[llength $tokens] != $width} {
            ragbias::fail "$path line $number has [llength $tokens] columns, not $width"
        }
        foreach token $tokens {
            if {![is_number $token]} {
                ragbias::fail "$path line $number: '$token' is not a finite number"
            }
        }
        set time [lindex $tokens 0]
        if {[llength $times] && $time < [lindex $times end]} {
            ragbias::fail "$path line $number: time $time falls back from $previous"
        }
        set previous $time
        lappend times [expr {double($time)}]

        # Keep the picked columns
        set index 0
        foreach pick $picks {
            lset columns $index end+1 [expr {double([lindex $tokens $pick])}]
            incr index
        }
    }
    if {![llength $times]} {
        ragbias::fail "$path: no data rows"
    }

    set result [dict create time $times]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# Check a sampled waveform
proc ragbias::wave::samples {times values} {
    if {[llength $times] != [llength $values]} {
        ragbias::fail "waveform has [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        ragbias::fail "waveform needs at least 2 samples, not [llength $times]"
    }
    set previous ""
    foreach time $times value $values {
        foreach token [list $time $value] {
            if {![is_number $token]} {
                ragbias::fail "waveform sample '$token' is not a finite number"
            }
        }
        if {$previous ne "" && $time < $previous} {
            ragbias::fail "waveform time $time falls back from $previous"
        }
        set previous $time
    }
}

# Check one number argument
proc ragbias::wave::argument {name value} {
    if {![is_number $value]} {
        ragbias::fail "$name must be a finite number, not '$value'"
    }
    return [expr {double($value)}]
}

# First crossing of a level in one direction
proc ragbias::wave::crossing {times values level edge {after ""}} {
    samples $times $values
    if {$after eq ""} {
        set after [lindex $times 0]
    }
    set limit [argument after $after]
    set target [argument level $level]
    switch -- $edge {
        rise {set sign 1.0}
        fall {set sign -1.0}
        default {
            ragbias::fail "edge must be rise or fall, not '$edge'"
        }
    }

    # Walk the segments in time order
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {$t1 < $limit} {
            continue
        }
        if {!($sign * $v0 < $sign * $target && $sign * $v1 >= $sign * $target)} {
            continue
        }
        set time [expr {$t0 + ($target - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$time >= $limit} {
            return $time
        }
    }
    ragbias::fail "waveform has no $edge crossing of $level at or after $after"
}

# Time of the last entry into a band
proc ragbias::wave::settle {times values final band start} {
    samples $times $values
    set middle [argument final $final]
    set width [argument band $band]
    set begin [argument start $start]
    if {$width <= 0} {
        ragbias::fail "band must be above zero, not $band"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$begin < $first || $begin > $last} {
        ragbias::fail "start $start lies outside the waveform's span of $first to $last"
    }
    set low [expr {$middle - $width}]
    set high [expr {$middle + $width}]
    if {[lindex $values end] < $low || [lindex $values end] > $high} {
        ragbias::fail "waveform never settles within $band of $final, ending at [lindex $values end]"
    }

    # Begin the walk at the start, after any samples on it
    set index [lsearch -bisect -real $times $begin]
    set t0 $begin
    set v0 [lindex $values $index]
    if {[lindex $times $index] < $begin} {
        set v1 [lindex $values $index+1]
        set t1 [lindex $times $index+1]
        set v0 [expr {$v0 + ($begin - [lindex $times $index]) * ($v1 - $v0) / ($t1 - [lindex $times $index])}]
    }

    # Keep the latest entry into the band
    set entry $begin
    set outside [expr {$v0 < $low || $v0 > $high}]
    for {incr index} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        set v1 [lindex $values $index]
        set inside [expr {$v1 >= $low && $v1 <= $high}]
        if {$outside && $inside} {
            set edge [expr {$v0 > $high ? $high : $low}]
            set entry [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set outside [expr {!$inside}]
        set t0 $t1
        set v0 $v1
    }
    return $entry
}

# Check a final value and relative band
proc ragbias::wave::target {final band} {
    set middle [argument final $final]
    set width [argument band $band]
    if {$middle == 0} {
        ragbias::fail "final must not be zero, as the band is a fraction of it"
    }
    if {$width <= 0 || $width >= 1} {
        ragbias::fail "band must lie between 0 and 1, not $band"
    }
    return [list $middle $width]
}

# Time after a ramp of the last entry into a relative band
proc ragbias::wave::startup {times values final band ramp_end} {
    samples $times $values
    lassign [target $final $band] middle width
    set end [argument ramp_end $ramp_end]
    if {$end < 0} {
        ragbias::fail "ramp_end must not be negative, not $ramp_end"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$end < $first || $end > $last} {
        ragbias::fail "ramp_end $ramp_end lies outside the waveform's span of $first to $last"
    }

    # Refuse a wave that ends outside the band
    set half [expr {$width * abs($middle)}]
    set ending [lindex $values end]
    if {$ending < $middle - $half || $ending > $middle + $half} {
        ragbias::fail [format "waveform ends at %g, %.3g%% from %g, outside the band of %g%%" \
            $ending [expr {100.0 * ($ending - $middle) / abs($middle)}] $middle [expr {100.0 * $width}]]
    }

    # Take the last entry after the ramp's end
    set entry [settle $times $values $middle $half $end]
    if {$entry <= $end} {
        return 0.0
    }
    return [expr {$entry - $end}]
}

# Peak over a final value, as a fraction
proc ragbias::wave::overshoot {times values final after} {
    samples $times $values
    set middle [argument final $final]
    set begin [argument after $after]
    if {$middle == 0} {
        ragbias::fail "final must not be zero, as the overshoot is a fraction of it"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$begin < $first || $begin > $last} {
        ragbias::fail "after $after lies outside the waveform's span of $first to $last"
    }

    # Start from the value at the after time
    set index [lsearch -bisect -real $times $begin]
    set peak ""
    if {[lindex $times $index] < $begin} {
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        set peak [expr {($v0 + ($begin - $t0) * ($v1 - $v0) / ($t1 - $t0)) / $middle}]
    }

    # Scale by the final value so that a negative final peaks downward
    foreach time $times value $values {
        if {$time < $begin} {
            continue
        }
        set ratio [expr {$value / $middle}]
        if {$peak eq "" || $ratio > $peak} {
            set peak $ratio
        }
    }
    return [expr {$peak - 1.0}]
}

# Settling of both edges of a switched current, from the 50% points of the control wave
proc ragbias::wave::switching {times currents controls level on_final off_final share} {
    samples $times $currents
    samples $times $controls
    set high [argument on_final $on_final]
    set low [argument off_final $off_final]
    set fraction [argument share $share]
    if {$fraction <= 0 || $fraction >= 1} {
        ragbias::fail "share must lie between 0 and 1, not $share"
    }
    set step [expr {abs($high - $low)}]
    if {$step == 0} {
        ragbias::fail "the ON and OFF currents are equal, so the step has no band"
    }
    set band [expr {$fraction * $step}]
    set rise [crossing $times $controls $level rise]
    if {[catch {crossing $times $controls $level fall $rise} fall]} {
        ragbias::fail "the control wave does not fall through $level after its rise at $rise"
    }

    # Time the ON edge within the ON window only
    set on_times {}
    set on_currents {}
    foreach time $times current $currents {
        if {$time <= $fall} {
            lappend on_times $time
            lappend on_currents $current
        }
    }
    if {[catch {settle $on_times $on_currents $high $band $rise} on_entry]} {
        ragbias::fail "OFF to ON: $on_entry"
    }
    if {[catch {settle $times $currents $low $band $fall} off_entry]} {
        ragbias::fail "ON to OFF: $off_entry"
    }
    return [list [expr {$on_entry - $rise}] [expr {$off_entry - $fall}]]
}

# Start-up of several waves after one ramp, the slowest counting
proc ragbias::wave::slowest_startup {times signals band ramp_end} {
    if {![llength $signals]} {
        ragbias::fail "no waves to time"
    }
    set ends {}
    set outside {}
    foreach signal $signals {
        if {[llength $signal] != 3} {
            ragbias::fail "a wave is a name, its values and its final value, not '$signal'"
        }
        lassign $signal name values final
        samples $times $values
        lassign [target $final $band] middle width
        set error [expr {100.0 * abs([lindex $values end] / $middle - 1.0)}]
        dict set ends $name $error
        if {abs([lindex $values end] - $middle) > $width * abs($middle)} {
            lappend outside $name
        }
    }
    set result [dict create ends $ends]
    if {[llength $outside]} {
        dict set result outside $outside
        return $result
    }

    # Keep the latest start-up, and the first wave to take it
    set latest ""
    foreach signal $signals {
        lassign $signal name values final
        set time [startup $times $values $final $band $ramp_end]
        if {$latest eq "" || $time > $latest} {
            set latest $time
            set slowest $name
        }
    }
    dict set result tstart $latest
    dict set result slowest $slowest
    return $result
}
