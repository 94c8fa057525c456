# ragbias arm size tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias arm.tcl]

set records [file join $root tests cases records]
set pd2nw sky130_fd_pr__diode_pd2nw_05v5
set pw2nd sky130_fd_pr__diode_pw2nd_05v5

# Make a scratch project with the leaf, its schematic and some records
proc arm_project {files {settings ""}} {
    global root records
    set folder [scratch_project]
    file mkdir [file join $folder netlist] [file join $folder build records]
    file copy [file join $root netlist diode_unit.spice] [file join $folder netlist]
    foreach {source target} $files {
        file copy [file join $records $source] [file join $folder build records $target]
    }
    if {$settings ne ""} {
        set handle [open [file join $folder ragbias.settings] w]
        puts $handle $settings
        close $handle
    }
    return $folder
}

set both [list $pd2nw-0.64x0.64-tt.json $pd2nw-0.64x0.64-tt.json $pw2nd-0.64x0.64-tt.json $pw2nd-0.64x0.64-tt.json]

# Hand calculation of the wiring of two units in a row, for either strap:
#   via1, one 4.5 ohm cut a unit, each carrying half    2 x 4.5 / 4    2.2500
#   met2 from the spine's centre to the first unit, 3.32 um of a 0.4 um rail at
#   0.124 ohm/sq, carrying all                                         1.0292
#   met2 on to the second unit, 3.64 um carrying half         1.1284 / 4    0.2821
#   via2 at the spine, two cuts of 3.41 ohm carrying all                 1.7050
#   met3 spine, fed at the row's own height                              0
#   total                                                                 5.2663
# The anode's spine lies west of the row and the cathode's east, so the taps are met
# nearest first from either end.
test arm-1.1 {the wiring of two units agrees with a hand calculation on both sides} -body {
    set layout [ragbias::mag::read [file join $root mag diode_unit.mag]]
    set plan [ragbias::tile::plan $layout 2 "" diode_array]
    set sheets [ragbias::card::resistance [ragbias::card::load tt] 30]
    lmap {name value} [ragbias::arm::wiring $plan $sheets] {list $name [format %.4f $value]}
} -result {{anode 5.2663} {cathode 5.2663}}

test arm-1.2 {Magic's via boxes hold one via1 cut and two via2 cuts} -body {
    list [ragbias::arm::cuts via1 {0 0 260 260}] [ragbias::arm::cuts via2 {0 0 800 400}]
} -result {1 2}

test arm-1.3 {two records for one unit stop arm size without -device} -body {
    lassign [ragbias_run [arm_project $both] {arm size -cells 2 -unit 0.64x0.64}] status output
    list $status $output
} -result [list 1 "ragbias: arm size: 2 records could serve a 0.64x0.64 unit at corner tt ($pd2nw, $pw2nd), so name one with -device or in ragbias.settings"]

# Hand calculation: Rs = 300 / 2 + 2 x 5.2663 = 160.533 ohm, Cj0 = 2 x 0.5 fF, fco = 1 / (2 pi Rs Cj0) = 0.9914 THz
test arm-1.4 {-device chooses the record, and Rs, Cj0 and fco match a hand calculation} -body {
    lassign [ragbias_run [arm_project $both] [list arm size -cells 2 -unit 0.64x0.64 -device $pd2nw]] status output
    list $status [regexp -inline -line {^  Rs  .*$} $output] [regexp -inline -line {^  Cj0 .*$} $output] [regexp -inline -line {^  fco .*$} $output]
} -result {0 {{  Rs                160.533  ohm}} {{  Cj0                 1.000  fF}} {{  fco                0.9914  THz}}}

test arm-1.5 {the settings file chooses the record} -body {
    set folder [arm_project $both "# test project\ndevice $pd2nw"]
    lassign [ragbias_run $folder {arm size -cells 2 -unit 0.64x0.64}] status output
    list $status [last_line $output] [file exists [file join $folder build records diode_array-2-$pd2nw-0.64x0.64-tt.json]]
} -result [list 0 "arm size: wrote build/records/diode_array-2-$pd2nw-0.64x0.64-tt.json" 1]

test arm-1.6 {a record of another device than the leaf's is refused} -body {
    lassign [ragbias_run [arm_project $both] [list arm size -cells 2 -unit 0.64x0.64 -device $pw2nd]] status output
    list $status $output
} -result [list 1 "ragbias: arm size: leaf diode_unit holds $pd2nw, not $pw2nd of build/records/$pw2nd-0.64x0.64-tt.json"]

test arm-1.7 {no record fails in one line} -body {
    lassign [ragbias_run [arm_project {}] {arm size -cells 38 -unit 0.64x0.64}] status output
    list $status $output
} -result {1 {ragbias: arm size: no record for a 0.64x0.64 unit at corner tt in build/records (run ragbias diode extract first)}}

test arm-1.8 {a unit the leaf does not have is refused} -body {
    set folder [arm_project [list $pd2nw-0.64x0.64-tt.json $pd2nw-1x1-tt.json]]
    set path [file join $folder build records $pd2nw-1x1-tt.json]
    set handle [open $path]
    set text [string map {0.64x0.64 1x1} [read $handle]]
    close $handle
    set handle [open $path w]
    puts $handle $text
    close $handle
    lassign [ragbias_run $folder {arm size -cells 38 -unit 1x1}] status output
    list $status $output
} -result {1 {ragbias: arm size: leaf diode_unit has a 0.64 x 0.64 um island, not 1.0 x 1.0}}

test arm-1.9 {a garbled record fails in one line} -body {
    lassign [ragbias_run [arm_project [list garbled.json $pd2nw-0.64x0.64-tt.json]] {arm size -cells 38 -unit 0.64x0.64}] status output
    list $status $output
} -result [list 1 "ragbias: build/records/$pd2nw-0.64x0.64-tt.json is not a JSON record"]

test arm-1.10 {a record without Rs fails in one line} -body {
    lassign [ragbias_run [arm_project [list no_rs.json $pd2nw-0.64x0.64-tt.json]] {arm size -cells 38 -unit 0.64x0.64}] status output
    list $status $output
} -result [list 1 "ragbias: arm size: build/records/$pd2nw-0.64x0.64-tt.json has no rs_ohm"]

test arm-1.11 {an unknown setting fails in one line} -body {
    lassign [ragbias_run [arm_project $both "devices $pd2nw"] {arm size -cells 38 -unit 0.64x0.64}] status output
    list $status $output
} -result {1 {ragbias: ragbias.settings line 1: unknown setting devices (known: records, corner, device, leaf)}}

test arm-1.12 {a setting without its value fails in one line} -body {
    lassign [ragbias_run [arm_project $both "\ndevice"] {arm size -cells 38 -unit 0.64x0.64}] status output
    list $status $output
} -result {1 {ragbias: ragbias.settings line 2: write a setting as 'name value', not 'device'}}

test arm-1.13 {an array record beside the unit record is no second choice} -body {
    set folder [arm_project [list $pd2nw-0.64x0.64-tt.json $pd2nw-0.64x0.64-tt.json]]
    lassign [ragbias_run $folder {arm size -cells 38 -unit 0.64x0.64}] first
    lassign [ragbias_run $folder {arm size -cells 38 -unit 0.64x0.64}] second output
    list $first $second [llength [glob -directory [file join $folder build records] *.json]]
} -result {0 0 2}

foreach {name arguments message} {
    2.1 {-cells 0 -unit 0.64x0.64} {ragbias: arm size: -cells must be a positive integer, not '0'}
    2.2 {-cells 38 -unit 0.64} {ragbias: arm size: -unit must be WxL in um, such as 0.64x0.64, not '0.64'}
    2.3 {-cells 38 -unit 0.64x0.64 -rows 2} {ragbias: arm size: unknown option -rows (known: -cells -unit -device -corner)}
} {
    test arm-$name "bad options fail in one line: $arguments" -body {
        ragbias_run [arm_project $both] [concat {arm size} $arguments]
    } -result [list 1 $message]
}

test arm-2.1 {a record with every key passes the key check} -body {
    ragbias::record::require {device d cells 38} records/a.json {device cells} "arm size"
} -result {}

test arm-2.2 {a record without its last key names that key and the command} -body {
    user_error {ragbias::record::require {device d} records/a.json {device cells} "arm size"}
} -result {arm size: records/a.json has no cells}

test arm-2.3 {a key check without a command names only the path} -body {
    user_error {ragbias::record::require {cells 38} records/a.json {device cells}}
} -result {records/a.json has no device}

cleanupTests
