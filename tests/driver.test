# ragbias driver size tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias driver.tcl]
package require json

set records [file join $root tests cases records]
set pd2nw sky130_fd_pr__diode_pd2nw_05v5
set pw2nd sky130_fd_pr__diode_pw2nd_05v5
set settings {records build/records corner tt device "" leaf diode_unit}

# Make a scratch project with unit and array records
proc driver_project {devices {settings ""}} {
    global root records
    set folder [scratch_project]
    file mkdir [file join $folder netlist] [file join $folder build records]
    file copy [file join $root netlist diode_unit.spice] [file join $root netlist mirror_unit.spice] [file join $folder netlist]
    foreach device $devices {
        foreach name [list $device-0.64x0.64-tt.json diode_array-38-$device-0.64x0.64-tt.json] {
            file copy [file join $records $name] [file join $folder build records]
        }
    }
    if {$settings ne ""} {
        set handle [open [file join $folder ragbias.settings] w]
        puts $handle $settings
        close $handle
    }
    return $folder
}

# Quantities
foreach {name text value} {
    1.1 2m 2e-3
    1.2 20n 2e-8
    1.3 3.3 3.3
    1.4 10u 1e-5
    1.5 1meg 1e6
    1.6 2e-3 2e-3
} {
    test driver-$name "$text reads as $value" -body {
        near [ragbias::quantity test -x $text] $value
    } -result 1
}

foreach {name text} {1.7 2mA 1.8 fast 1.9 {} 1.10 2..1m} {
    test driver-$name "'$text' is refused in one line" -body {
        user_error {ragbias::quantity "driver size" -tsw $text}
    } -result "driver size: -tsw must be a number such as 2m or 2e-3, not '$text'"
}

# Limits of the command line, just inside and just past each
test driver-2.1 {-vdd at the 5.5 V rating is taken} -body {
    dict get [ragbias::driver::inputs {-ion 2m -vdd 5.5 -tsw 20n} $settings] vdd
} -result 5.5

test driver-2.2 {-vdd just above the rating is refused} -body {
    user_error {ragbias::driver::inputs {-ion 2m -vdd 5.51 -tsw 20n} $settings}
} -result {driver size: -vdd 5.51 is above the 5.5 V rating of the g5v0d10v5 devices}

test driver-2.3 {an ion of two references is taken, and one reference is refused} -body {
    list [dict get [ragbias::driver::inputs {-ion 20u -vdd 3.3 -tsw 20n} $settings] ratio] \
        [user_error {ragbias::driver::inputs {-ion 10u -vdd 3.3 -tsw 20n} $settings}]
} -result {2 {driver size: -ion must be a whole multiple of -iref of 2 or more, not 1}}

test driver-2.4 {an ion between whole multiples of the reference is refused} -body {
    user_error {ragbias::driver::inputs {-ion 2.005m -vdd 3.3 -tsw 20n} $settings}
} -result {driver size: -ion must be a whole multiple of -iref of 2 or more, not 200.5}

test driver-2.5 {the ratio of the default reference is 200} -body {
    dict get [ragbias::driver::inputs {-ion 2m -vdd 3.3 -tsw 20n} $settings] ratio
} -result 200

# Refusals of the command, each one line and a non-zero exit
foreach {name arguments message} {
    3.1 {-ion 0 -vdd 3.3 -tsw 20n} {ragbias: driver size: -ion must be above zero, not '0'}
    3.2 {-ion 2m -vdd 3.3 -tsw -20n} {ragbias: driver size: -tsw must be above zero, not '-20n'}
    3.3 {-ion 2m -vdd 3.3 -tsw soon} {ragbias: driver size: -tsw must be a number such as 2m or 2e-3, not 'soon'}
    3.4 {-ion 2m -vdd 6 -tsw 20n} {ragbias: driver size: -vdd 6 is above the 5.5 V rating of the g5v0d10v5 devices}
    3.5 {-ion 2m -vdd 3.3} {ragbias: driver size: -tsw is required}
    3.6 {-ion 2m -vdd 3.3 -tsw 20n -device nokit} {ragbias: driver size: no array record of nokit at corner tt in build/records (run ragbias arm size first)}
    3.7 {-ion 2m -vdd 3.3 -tsw 20n -corner ff} {ragbias: driver size: no array record at corner ff in build/records (run ragbias arm size first)}
    3.8 {-ion 2m -vdd 3.3 -tsw 20n -slew 1} {ragbias: driver size: unknown option -slew (known: -ion -vdd -tsw -iref -cells -device -corner -name -keep)}
    3.11 {-ion 2m -vdd 3.3 -tsw 20n -keep yes} {ragbias: driver size: -keep must be 0 or 1, not 'yes'}
} {
    test driver-$name "driver size refuses $arguments" -body {
        ragbias_run [driver_project [list $pd2nw]] [concat {driver size} $arguments]
    } -result [list 1 $message]
}

test driver-3.9 {two array records for the same unit stop driver size without -device} -body {
    ragbias_run [driver_project [list $pd2nw $pw2nd]] {driver size -ion 2m -vdd 3.3 -tsw 20n}
} -result [list 1 "ragbias: driver size: 2 array records could serve at corner tt ($pd2nw x 38, $pw2nd x 38), so name one with -device, -cells or in ragbias.settings"]

test driver-3.10 {a garbled array record fails in one line} -body {
    set folder [driver_project [list $pd2nw]]
    set handle [open [file join $folder build records diode_array-38-$pd2nw-0.64x0.64-tt.json] w]
    puts $handle "\{ \"kind\" : \"array\", "
    close $handle
    ragbias_run $folder {driver size -ion 2m -vdd 3.3 -tsw 20n}
} -result [list 1 "ragbias: build/records/diode_array-38-$pd2nw-0.64x0.64-tt.json is not a JSON record"]

# Tables of the pass device
set table [ragbias::driver::even_table {{0.0 0.0} {0.5 1e-6} {1.0 1e-5} {1.5 4e-5}}]

test driver-4.1 {the pass table interpolates and holds its ends} -body {
    lmap drop {-0.2 0.25 1.25 2.0} {format %.3g [ragbias::driver::table_value $table $drop]}
} -result {0 5e-07 2.5e-05 4e-05}

test driver-4.2 {the drop for a current inverts the table, in both directions of search} -body {
    list [format %.4f [ragbias::driver::pass_drop $table 2.5e-5]] [format %.4f [ragbias::driver::pass_drop $table 5e-7]] \
        [ragbias::driver::pass_drop $table 1e-4]
} -result {1.2500 0.2500 {}}

# Gate capacitance between the drops of its table
test driver-4.3 {the gate capacitance interpolates between 0, 0.7 and 1.4 V and holds its ends} -body {
    lmap drop {-0.1 0.35 0.7 1.05 2.0} {format %.4g [ragbias::driver::gate_capacitance {3e-13 2e-13 4e-13} $drop]}
} -result {3e-13 2.5e-13 2e-13 3e-13 4e-13}

# Macromodels of the block's driver, kept by driver size -keep 1
source [file join $root lib ragbias wave.tcl]
proc kept_model {edge} {
    global root
    set handle [open [file join $root tests cases driver model_2m.txt]]
    set text [join [lsearch -all -inline -not -glob [split [read $handle] \n] #*] \n]
    close $handle
    set model [dict get $text $edge]
    dict unset model ceiling
    return $model
}

test driver-4.4 {a ceiling under the peak stops the ON run with no settling time, and one above it changes nothing} -body {
    set model [kept_model on]
    lassign [ragbias::driver::settling $model on] ton peak
    dict set model ceiling [expr {0.99 * $peak}]
    lassign [ragbias::driver::settling $model on] stopped
    dict set model ceiling [expr {1.01 * $peak}]
    lassign [ragbias::driver::settling $model on] held
    list $stopped [expr {$held == $ton}] [expr {$peak > [dict get $model ion]}]
} -result {{} 1 1}

# Second simulation of the integration: 2 ps steps against the 10 ps the tool takes
test driver-4.5 {steps of 2 ps and 10 ps give both edges within 0.5%} -body {
    set result {}
    foreach edge {on off} {
        set model [kept_model $edge]
        set coarse [lindex [ragbias::driver::settling $model $edge] 0]
        dict set model step 2e-12
        set fine [lindex [ragbias::driver::settling $model $edge] 0]
        lappend result [near $coarse $fine 0.005]
    }
    set result
} -result {1 1}

# Hand calculations on the block's own prediction, which make driver writes
set prediction_path [file join $root build records driver.json]

test driver-5.1 {the ON current is Iref Rref / Rsense less the OTA's input error} -body {
    set handle [open $prediction_path]
    set record [json::json2dict [read $handle]]
    close $handle
    set rref [expr {[dict get $record reference_units] * [dict get $record unit_ohm]}]
    set rsense [expr {[dict get $record unit_ohm] / [dict get $record sense_units]}]
    set copy [expr {[dict get $record iref_a] * [dict get $record prediction copy_ratio]}]
    set hand [expr {($copy * $rref - [dict get $record prediction offset_v]) / $rsense}]
    list [near [dict get $record prediction ion_a] $hand 0.01] [near [expr {$rref / $rsense}] 200 1e-9] \
        [expr {abs([dict get $record prediction offset_v]) < 0.01}] [expr {abs([dict get $record prediction copy_ratio] - 1) < 0.02}]
} -result {1 1 1 1}

# Slew of the pass gate from vdd to its ON level: C dV / (B Itail), in which the kicked tail
# current is the one that flows while the gate slews
test driver-5.2 {the predicted gate slew agrees with a hand calculation} -body {
    set handle [open $prediction_path]
    set record [json::json2dict [read $handle]]
    close $handle
    set swing [expr {[dict get $record vdd_v] - [dict get $record gate_on_v]}]
    set hand [expr {[dict get $record gate_f] * $swing / ([dict get $record mirror_gain] * [dict get $record tail_kick_a])}]
    near [dict get $record prediction slew_s] $hand 0.25
} -result 1

# Loop opening of the proof bench
set closed ".subckt driver vdd vss on nbias anode cathode\nXPass1 anode pg sa sa pfet w=80 l=0.5\nXPass2 anode pg sa sa pfet w=80 l=0.5\nXPu pg en vdd vdd pfet w=3 l=0.5\n.ends driver"

test driver-6.1 {every pass finger is driven from the loop source and copied as the gate's load} -body {
    set opened [split [ragbias::driver::open_loop $closed 1.2 0.86 2.55] \n]
    list [lsearch -all -inline $opened {XPass*}] [lsearch -all -inline $opened {V*}] [lindex $opened end]
} -result {{{XPass1 anode loop sa sa pfet w=80 l=0.5} {XPass1load loaddrain pg loadsource loadsource pfet w=80 l=0.5} {XPass2 anode loop sa sa pfet w=80 l=0.5} {XPass2load loaddrain pg loadsource loadsource pfet w=80 l=0.5}} {{Vloop loop 0 dc 1.2 ac 1} {Vloaddrain loaddrain 0 0.86} {Vloadsource loadsource 0 2.55}} {.ends driver}}

test driver-6.2 {a driver without pass fingers cannot have its loop opened} -body {
    user_error {ragbias::driver::open_loop ".subckt driver a b\nXPu pg en vdd vdd pfet\n.ends driver" 1 1 1}
} -result {the driver has no pass fingers on anode, pg and sa to open the loop at}

test driver-6.4 {an extracted driver's fingers are found by their nets and model, not their names} -body {
    set extracted "* driver, extracted by Magic\n.subckt driver vdd vss on nbias anode cathode\nX3 anode pg sa sa sky130_fd_pr__pfet_g5v0d10v5 ad=1 w=20 l=0.5\nX4 anode pg sa sa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\nX9 anode pg sa sa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5\n.ends"
    set opened [split [ragbias::driver::open_loop $extracted 1.2 0.86 2.55] \n]
    list [llength [lsearch -all $opened {* anode loop sa sa *}]] [lsearch -all -inline $opened {X4 *}]
} -result {2 {{X4 anode pg sa sa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5}}}

test driver-6.5 {a finger extracted with its source first is opened with its terminals kept in order} -body {
    set extracted ".subckt driver vdd vss on nbias anode cathode\nX5 sa pg anode sa sky130_fd_pr__pfet_g5v0d10v5 ad=2 as=1 w=20 l=0.5\n.ends"
    lrange [split [ragbias::driver::open_loop $extracted 1.2 0.86 2.55] \n] 1 2
} -result {{X5 sa loop anode sa sky130_fd_pr__pfet_g5v0d10v5 ad=2 as=1 w=20 l=0.5} {X5load loadsource pg loaddrain loadsource sky130_fd_pr__pfet_g5v0d10v5 ad=2 as=1 w=20 l=0.5}}

test driver-6.3 {a netlist without the driver fails} -body {
    user_error {ragbias::driver::open_loop "* nothing here" 1 1 1}
} -result {the netlist has no subcircuit driver to open the loop of}

# Device list of the layout
set gated ".subckt driver_gates on en vdd vss\nXN1 en on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n.ends driver_gates\n.subckt driver vdd vss on nbias anode cathode\nXgates on enable vdd vss driver_gates\nXCb sr vdd sky130_fd_pr__cap_mim_m3_1 w=22.03 l=22.03\nXcopy sr nbias vss mirror_copy\n.ends driver"

test driver-7.1 {the layout's device list opens the gate drivers with their nets renamed, and keeps cells whole} -body {
    set devices [json::json2dict [ragbias::driver::layout_devices $gated]]
    lmap device $devices {dict get $device nets}
} -result {{enable on vss vss} {sr vdd} {sr nbias vss}}

test driver-7.2 {each device keeps its model and sizes} -body {
    set devices [json::json2dict [ragbias::driver::layout_devices $gated]]
    list [dict get [lindex $devices 1] model] [dict get [lindex $devices 1] w] [dict get [lindex $devices 0] l] [dict get [lindex $devices 2] cell] \
        [dict get [lindex $devices 0] part] [dict get [lindex $devices 1] part]
} -result {sky130_fd_pr__cap_mim_m3_1 22.03 0.5 mirror_copy driver_gates driver}

test driver-7.5 {a device line outside every subcircuit is left out} -body {
    llength [json::json2dict [ragbias::driver::layout_devices "XM9 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.subckt driver a b\n.ends driver"]]
} -result 0

test driver-7.3 {a device line with no length cannot be laid out} -body {
    user_error {ragbias::driver::layout_devices ".subckt driver a b\nXM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2\n.ends driver"}
} -result {driver size: cannot lay out 'XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2', which names no kit model with w and l}

test driver-7.4 {a netlist without the driver has nothing to lay out} -body {
    user_error {ragbias::driver::layout_devices ".subckt other a b\n.ends other"}
} -result {driver size: the netlist holds no driver subcircuit to lay out}

cleanupTests
