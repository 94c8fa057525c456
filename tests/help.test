# ragbias help and option tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias driver.tcl]

set settings {records build/records corner ff device nokit leaf diode_unit}

# Make a scratch project with its own settings
proc help_project {{settings ""}} {
    set folder [scratch_project]
    if {$settings ne ""} {
        set handle [open [file join $folder ragbias.settings] w]
        puts $handle $settings
        close $handle
    }
    return $folder
}

# Read the option table of a usage as option, default and unit
proc option_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^  (-\S+)\s{2,}(.+?)\s{2,}(\S+)\s{2,}\S} $line -> name default unit]} {
            lappend rows [list $name $default $unit]
        }
    }
    return $rows
}

# Run the launcher and note whether it wrote anything
proc quiet_run {folder arguments} {
    lassign [ragbias_run $folder $arguments] code output
    list $code $output [file exists [file join $folder build]]
}

# Help of every command
test help-1.1 {ragbias help lists every command with its synopsis} -body {
    lassign [ragbias_run [help_project] help] code output
    list $code [lsearch -all -inline [split $output \n] usage:*]
} -result {0 {{usage: ragbias tile -leaf CELL -n N [-cols C] [-name ARRAY]} {usage: ragbias diode extract -device D -unit WxL [-corner C] [-vr V] [-temp T] [-keep 1]} {usage: ragbias varactor fit -device D [-w W] [-l L] [-corner C] [-temp T] [-vmin V] [-vmax V] [-keep 1]} {usage: ragbias distributor size -varactors N -device D -center V [-step V] [-ivaractor I] [-units M] [-unit WxL] [-row CELL] [-corner C] [-keep 1]} {usage: ragbias arm size -cells N -unit WxL [-device D] [-corner C]} {usage: ragbias driver size -ion I -vdd V -tsw T [-iref I] [-cells N] [-device D] [-corner C] [-name CELL] [-keep 1]}}}

test help-1.2 {ragbias help holds the option table of every built command} -body {
    lassign [ragbias_run [help_project] help] code output
    list $code [llength [option_rows $output]] [llength [lsearch -all [split $output \n] {  option *}]]
} -result {0 41 6}

# Option tables, with defaults from the folder's settings
set folder [help_project "device nokit\ncorner ff"]
foreach {name command rows} {
    2.1 tile {
        {-leaf required word} {-n required count} {-cols {square root of -n, rounded up} count}
        {-name {named after the leaf} word}
    }
    2.2 {diode extract} {
        {-device required word} {-unit required um} {-corner {ff from ragbias.settings} word}
        {-vr 3.3 V} {-temp {the card's reference temperature} C} {-keep 0 word}
    }
    2.9 {varactor fit} {
        {-device required word} {-w 5 um} {-l 0.5 um} {-corner {ff from ragbias.settings} word}
        {-temp {the card's reference temperature} C} {-vmin -3 V} {-vmax 3 V} {-keep 0 word}
    }
    2.3 {arm size} {
        {-cells required count} {-unit required um} {-device {nokit from ragbias.settings} word}
        {-corner {ff from ragbias.settings} word}
    }
    2.4 {driver size} {
        {-ion required A} {-vdd required V} {-tsw required s} {-iref 10u A}
        {-cells {any, if one array record fits} count} {-device {nokit from ragbias.settings} word}
        {-corner {ff from ragbias.settings} word} {-name driver word} {-keep 0 word}
    }
} {
    test help-$name "ragbias help $command lists every option with its default and unit" -body {
        lassign [ragbias_run $folder [concat help $command]] code output
        list $code [option_rows $output]
    } -result [list 0 [lrange $rows 0 end]]
}

test help-2.5 {only driver size says that its values take SI suffixes} -body {
    lmap command {tile {diode extract} {varactor fit} {arm size} {driver size}} {
        lassign [ragbias_run $folder [concat help $command]] code output
        regexp {SI suffixes \(2m, 20n\)} $output
    }
} -result {0 0 0 0 1}

test help-2.6 {without settings the device default is none and the corner is tt} -body {
    lassign [ragbias_run [help_project] {help arm size}] code output
    list $code [lrange [option_rows $output] 2 3]
} -result {0 {{-device {none (no ragbias.settings)} word} {-corner {tt (no ragbias.settings)} word}}}

test help-2.7 {every row of a table has a description} -body {
    lassign [ragbias_run $folder help] code output
    set rows [lsearch -all -inline -regexp [split $output \n] {^  -}]
    list [llength $rows] [llength [lsearch -all -inline -regexp $rows {^  -\S+\s{2,}.+?\s{2,}\S+\s{2,}\S}]]
} -result {41 41}

test help-2.8 {a garbled settings file stops the help in one line} -body {
    quiet_run [help_project "device"] {help driver size}
} -result {1 {ragbias: ragbias.settings line 1: write a setting as 'name value', not 'device'} 0}

# -help of each command
foreach {name command} {3.1 tile 3.2 {diode extract} 3.3 {varactor fit} 3.9 {distributor size} 3.4 {arm size} 3.5 {driver size}} {
    test help-$name "$command -help prints its usage and runs nothing" -body {
        lassign [ragbias_run $folder [concat help $command]] code expected
        set project [help_project "device nokit\ncorner ff"]
        lassign [quiet_run $project [concat $command -help]] code output written
        list $code [expr {$output eq $expected}] $written [lindex [split $output \n] 0]
    } -result [list 0 1 0 "usage: ragbias $command *"] -match glob
}

test help-3.6 {-help after other options still prints the usage} -body {
    lassign [quiet_run [help_project] {driver size -ion 2m -vdd 3.3 -help}] code output written
    list $code [lindex [split $output \n] 0] $written
} -result {0 {usage: ragbias driver size -ion I -vdd V -tsw T [-iref I] [-cells N] [-device D] [-corner C] [-name CELL] [-keep 1]} 0}

test help-3.7 {-help as the value of an option is only a value} -body {
    quiet_run [help_project] {tile -leaf diode_unit -n 4 -name -help}
} -result {1 {ragbias: tile: array name '-help' is not a plain cell name} 0}

test help-3.8 {-help is not listed among the known options} -body {
    quiet_run [help_project] {tile -help=1}
} -result {1 {ragbias: tile: unknown option -help=1 (known: -leaf -n -cols -name)} 0}

# Refusals, each one line and exit status 1
foreach {name arguments message} {
    4.1 {tile -leaf diode_unit -n 4 -column 7} {ragbias: tile: unknown option -column (known: -leaf -n -cols -name)}
    4.2 {diode extract -device nokit -unit 0.64x0.64 -temperature 27} {ragbias: diode extract: unknown option -temperature (known: -device -unit -corner -vr -temp -keep)}
    4.3 {arm size -cells 38 -unit 0.64x0.64 -leaf diode_unit} {ragbias: arm size: unknown option -leaf (known: -cells -unit -device -corner)}
    4.4 {driver size -ion 2m -vdd 3.3 -tsw 20n -vcc 3.3} {ragbias: driver size: unknown option -vcc (known: -ion -vdd -tsw -iref -cells -device -corner -name -keep)}
    4.5 {tile --leaf diode_unit -n 4} {ragbias: tile: unknown option --leaf (known: -leaf -n -cols -name)}
    4.6 {tile -leaf diode_unit -n=4} {ragbias: tile: unknown option -n=4 (known: -leaf -n -cols -name)}
    4.7 {tile -leaf diode_unit -- -n 4} {ragbias: tile: unknown option -- (known: -leaf -n -cols -name)}
    4.8 {driver size -ion 2m -vdd 3.3 -tsw} {ragbias: driver size: options come in pairs of -name value}
    4.9 {arm size -unit 0.64x0.64 -cells} {ragbias: arm size: options come in pairs of -name value}
    4.10 {diode extract -unit 0.64x0.64 -device} {ragbias: diode extract: options come in pairs of -name value}
    4.11 {tile -leaf diode_unit -n 4 extra} {ragbias: tile: stray word 'extra' where an option belongs (known: -leaf -n -cols -name)}
    4.12 {driver size 2m -vdd 3.3 -tsw 20n} {ragbias: driver size: stray word '2m' where an option belongs (known: -ion -vdd -tsw -iref -cells -device -corner -name -keep)}
    4.13 {help nokit} {ragbias: help: unknown command 'nokit' (known: tile, diode extract, varactor fit, distributor size, arm size, driver size)}
    4.14 {help driver} {ragbias: help: unknown command 'driver' (known: tile, diode extract, varactor fit, distributor size, arm size, driver size)}
    4.15 {help tile -leaf} {ragbias: help: unknown command 'tile -leaf' (known: tile, diode extract, varactor fit, distributor size, arm size, driver size)}
    4.16 {distributor size -varactors 4 -center} {ragbias: distributor size: options come in pairs of -name value}
    4.18 {varactor fit -device nokit -n 3} {ragbias: varactor fit: unknown option -n (known: -device -w -l -corner -temp -vmin -vmax -keep)}
    4.17 {nokit} {ragbias: usage: ragbias COMMAND ... where COMMAND is tile, diode extract, varactor fit, distributor size, arm size, driver size or help}
} {
    test help-$name "$arguments fails in one line" -body {
        quiet_run [help_project] $arguments
    } -result [list 1 $message 0]
}

# The parser in the process
test help-5.1 {defaults come from the table and the settings given} -body {
    ragbias::options "driver size" {} $settings
} -result {ion {} vdd {} tsw {} iref 10u cells {} device nokit corner ff name driver keep 0}

test help-5.2 {a later option overrides the same earlier one} -body {
    dict get [ragbias::options tile {-n 3 -leaf a -n 5}] n
} -result 5

test help-5.3 {an empty value is taken as given} -body {
    ragbias::options tile {-leaf {} -n 4}
} -result {leaf {} n 4 cols {} name {}}

test help-5.4 {-help raises the usage as a help, not as a user error} -body {
    catch {ragbias::driver::inputs {-help} $settings} message options
    list [dict get $options -errorcode] [lindex [split $message \n] 4]
} -result {{RAGBIAS HELP} {  -tsw     required                       s      settling time to allow}}

test help-5.5 {a negative value is a value, not an option} -body {
    dict get [ragbias::options "driver size" {-tsw -20n} $settings] tsw
} -result -20n

cleanupTests
