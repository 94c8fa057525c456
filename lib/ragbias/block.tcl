# ragbias block benches
foreach part {spice wave netlist record} {
    source [file join $::ragbias::library $part.tcl]
}

namespace eval ragbias::block {
    variable top arm_bias
    variable instance xdut
    variable switch_band 0.1
    variable startup_band 0.05
}

# Read a bench deck as title, circuit and control lines
proc ragbias::block::deck {path} {
    if {![file isfile $path]} {
        ragbias::fail "no bench deck $path"
    }
    set handle [open $path]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set starts [lsearch -all -regexp $lines {^\s*\.control\s*$}]
    set ends [lsearch -all -regexp $lines {^\s*\.endc\s*$}]
    if {[llength $starts] != 1 || [llength $ends] != 1 || [lindex $ends 0] < [lindex $starts 0]} {
        ragbias::fail "$path must hold exactly one .control block"
    }
    set start [lindex $starts 0]
    set end [lindex $ends 0]
    set after [lmap line [lrange $lines $end+1 end] {expr {[string trim $line] eq "" ? [continue] : $line}}]
    if {$after ne [list .end]} {
        ragbias::fail "$path must end with .endc and .end"
    }
    return [dict create title [lindex $lines 0] circuit [lrange $lines 1 $start-1] control [lrange $lines $start+1 $end-1]]
}

# Complete a bench deck with the models, the cells, parameters and the array's probes
proc ragbias::block::lines {parts header cells parameters probes} {
    set lines [list [dict get $parts title] ".include $header" ".include $cells"]
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    lappend lines {*}[dict get $parts circuit] .control
    lappend lines "set array_current = \"[join $probes { + }]\"" "set array_saves = ( [join $probes] )"
    lappend lines {*}[dict get $parts control]
    return [concat $lines [ragbias::spice::finish]]
}

# Figures that a run printed as name = number
proc ragbias::block::figures {log} {
    if {![file isfile $log]} {
        ragbias::fail "no log $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        if {![ragbias::wave::is_number $value]} {
            ragbias::fail "$log: $name = $value is not a finite number"
        }
        if {[dict exists $result $name]} {
            ragbias::fail "$log: $name is printed twice"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Settling of both edges of a switching run against the dc currents
proc ragbias::block::switching {path vdd on_current off_current} {
    variable switch_band
    set wave [ragbias::wave::read $path {current on}]
    set level [expr {[ragbias::wave::argument vdd $vdd] / 2.0}]
    return [ragbias::wave::switching [dict get $wave time] [dict get $wave current] [dict get $wave on] \
        $level $on_current $off_current $switch_band]
}

# Start-up of the ON current and the reference's output against their dc values
proc ragbias::block::startup {path ramp_end on_current reference_current} {
    variable startup_band
    set wave [ragbias::wave::read $path {current reference}]
    set times [dict get $wave time]
    set signals [list \
        [list current [dict get $wave current] $on_current] \
        [list reference [dict get $wave reference] $reference_current]]
    return [ragbias::wave::slowest_startup $times $signals $startup_band $ramp_end]
}

# Ground-path wiring to add to a measured rgnd: the hand calculation of the layout scripts where
# the block's netlist is a Magic extraction without wiring resistance, nothing otherwise
proc ragbias::block::ground_wiring {text path} {
    if {![regexp -line {^\*\s*arm_bias, extracted by Magic} $text]} {
        return [list 0.0 "the netlist is no extraction of arm_bias"]
    }
    if {[regexp -line {^R\S*\s} $text]} {
        return [list 0.0 "the extraction holds its own wiring resistance"]
    }
    if {![file isfile $path]} {
        ragbias::fail "no hand calculation $path of the ground path, which make mag writes with arm_bias"
    }
    set handle [open $path]
    set lines [read $handle]
    close $handle
    if {![regexp -line {^wiring_ohm = (\S+)$} $lines -> ohm] || ![string is double -strict $ohm] || $ohm < 0} {
        ragbias::fail "$path holds no wiring_ohm figure"
    }
    return [list $ohm "added [format %.4f $ohm] ohm of ground-path wiring from the hand calculation in $path, as the extraction holds capacitance only"]
}
