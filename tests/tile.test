# ragbias tile tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set leaf [ragbias::mag::read [file join $root mag diode_unit.mag]]
set plan38 [ragbias::tile::plan $leaf 38 "" diode_array]

test tile-1.1 {arrays are named after their leaf} -body {
    list [ragbias::tile::array_name diode_unit] [ragbias::tile::array_name spare]
} -result {diode_array spare_array}

test tile-1.2 {38 units fill 6 rows of 7 from the bottom} -body {
    list [dict get $plan38 rows] [dict get $plan38 columns] [lindex [dict get $plan38 units] 0] [lindex [dict get $plan38 units] end]
} -result {6 7 {0 0} {7280 18200}}

test tile-1.3 {the pitch is the leaf's bounding box} -body {
    dict get $plan38 pitch
} -result {3640 3640}

test tile-1.4 {columns are clipped to the unit count either way} -body {
    list [dict get [ragbias::tile::plan $leaf 3 8 a] columns] [dict get [ragbias::tile::plan $leaf 8 3 a] columns]
} -result {3 3}

test tile-1.5 {the guard ring is joined and the diode terminals are strapped} -body {
    list [dict get $plan38 joined] [lmap strap [dict get $plan38 straps] {list [dict get $strap name] [dict get $strap side]}]
} -result {vss {{anode west} {cathode east}}}

test tile-1.6 {every unit gets a via on every strap} -body {
    lmap strap [dict get $plan38 straps] {llength [dict get $strap vias]}
} -result {38 38}

test tile-1.7 {vias sit on the leaf's port labels} -body {
    set strap [lindex [dict get $plan38 straps] 1]
    lassign [lindex [dict get $strap vias] 8 1] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
} -result {5460 6255}

test tile-1.8 {each row's strap reaches its spine} -body {
    set anode [lindex [dict get $plan38 straps] 0]
    set cathode [lindex [dict get $plan38 straps] 1]
    list [lindex [dict get $anode rails] end 0] [lindex [dict get $anode spine] 0] \
        [lindex [dict get $cathode rails] end 2] [lindex [dict get $cathode spine] 2]
} -result {-2000 -2000 27480 27480}

test tile-1.9 {the netlist has one instance a unit on the leaf's ports} -body {
    set text [ragbias::tile::netlist $plan38 "ragbias tile -leaf diode_unit -n 38"]
    list [regexp -all -line {^Xunit\d+ anode cathode vss diode_unit$} $text] \
        [regexp -line {^\.subckt diode_array anode cathode vss$} $text]
} -result {38 1}

test tile-1.10 {two strapped ports at one height are refused} -body {
    user_error {ragbias::tile::plan [ragbias::mag::read [file join $root tests cases level_ports.mag]] 4 "" level_array}
} -result {tile: the labels of left and right are too close in height for separate straps}

# Mirror unit
set mirror [ragbias::mag::read [file join $root mag mirror_unit.mag]]
set plan30 [ragbias::tile::plan $mirror 30 "" mirror_array]

test tile-1.11 {30 mirror units fill 5 rows of 6} -body {
    list [dict get $plan30 count] [dict get $plan30 rows] [dict get $plan30 columns] [llength [dict get $plan30 units]]
} -result {30 5 6 30}

test tile-1.12 {the mirror's ring joins vss and d and g are strapped on opposite sides} -body {
    list [dict get $plan30 joined] [lmap strap [dict get $plan30 straps] {list [dict get $strap name] [dict get $strap side]}]
} -result {vss {{d west} {g east}}}

test tile-1.13 {every mirror unit gets a via on each strap} -body {
    lmap strap [dict get $plan30 straps] {
        list [llength [dict get $strap vias]] [llength [lsort -unique -integer [lmap via [dict get $strap vias] {lindex $via 0}]]]
    }
} -result {{30 30} {30 30}}

test tile-1.14 {the d and g straps are at least 0.6 um apart} -body {
    lassign [lmap strap [dict get $plan30 straps] {lindex [dict get $strap rails] 0}] d g
    expr {abs(([lindex $d 1] + [lindex $d 3]) - ([lindex $g 1] + [lindex $g 3])) / 2 >= 600}
} -result 1

test tile-1.15 {each via of the first mirror unit lands on its own port's metal only} -body {
    set ports [ragbias::mag::ports $mirror]
    lmap strap [dict get $plan30 straps] {
        set via [lindex [dict get $strap vias] 0 1]
        lmap port $ports {
            set hit 0
            foreach box [ragbias::mag::net_boxes $mirror $port] {
                if {[ragbias::mag::touch $box $via]} {
                    set hit 1
                }
            }
            if {!$hit} continue
            dict get $port name
        }
    }
} -result {d g}

# Command line
set project [scratch_project]

test tile-2.1 {a small array is drawn in Magic and checked} -body {
    lassign [ragbias_run $project {tile -leaf diode_unit -n 3}] code output
    set drawn [ragbias::mag::read [file join $project build mag diode_array.mag]]
    list $code [llength [dict get $drawn uses]] [llength [glob -nocomplain -directory [file join $project build runs] *]] [last_line $output]
} -result {0 3 0 {tile: wrote build/mag/diode_array.mag and build/netlist/diode_array.spice}}

foreach {name arguments message} {
    2.2 {tile -leaf diode_unit -n 0} {ragbias: tile: -n must be a positive integer, not '0'}
    2.3 {tile -leaf diode_unit -n -3} {ragbias: tile: -n must be a positive integer, not '-3'}
    2.4 {tile -leaf diode_unit -n 2.5} {ragbias: tile: -n must be a positive integer, not '2.5'}
    2.5 {tile -leaf diode_unit -n abc} {ragbias: tile: -n must be a positive integer, not 'abc'}
    2.6 {tile -leaf diode_unit} {ragbias: tile: -n must be a positive integer, not ''}
    2.7 {tile -n 38} {ragbias: tile: -leaf CELL is required}
    2.8 {tile -leaf nocell -n 38} {ragbias: tile: unknown leaf nocell (no mag/nocell.mag)}
    2.9 {tile -leaf diode_unit -n 38 -cols 0} {ragbias: tile: -cols must be a positive integer, not '0'}
    2.10 {tile -leaf diode_unit -n 38 -rows 4} {ragbias: tile: unknown option -rows (known: -leaf -n -cols -name)}
    2.11 {tile -leaf diode_unit -n} {ragbias: tile: options come in pairs of -name value}
    2.12 {tile -leaf diode_unit -n 4 -name 9bad} {ragbias: tile: array name '9bad' is not a plain cell name}
} {
    test tile-$name "bad input fails in one line: $arguments" -body {
        set clean [scratch_project]
        lassign [ragbias_run $clean $arguments] code output
        list $code $output [file exists [file join $clean build]]
    } -result [list 1 $message 0]
}

test tile-2.13 {a missing PDK_ROOT fails in one line} -body {
    set clean [scratch_project]
    lassign [ragbias_run $clean {tile -leaf diode_unit -n 4} {PDK_ROOT ""}] code output
    list $code $output [file exists [file join $clean build]]
} -result {1 {ragbias: PDK_ROOT is not set} 0}

test tile-2.14 {a garbled leaf fails in one line} -body {
    set clean [scratch_project]
    file copy [file join $root tests cases garbled_unit.mag] [file join $clean mag]
    lassign [ragbias_run $clean {tile -leaf garbled_unit -n 4}] code output
    list $code $output [file exists [file join $clean build]]
} -result {1 {ragbias: mag/garbled_unit.mag line 7: cannot read 'rect -286 320 x3A 344'} 0}

test tile-2.15 {a failed Magic run leaves the earlier array intact} -body {
    set clean [scratch_project]
    set kit [makeDirectory nokit-[clock clicks]]
    file mkdir [file join $kit sky130A libs.tech magic]
    makeFile {quit -noprompt} [file join $kit sky130A libs.tech magic sky130A.magicrc]
    file mkdir [file join $clean build mag]
    set earlier [file join $clean build mag diode_array.mag]
    makeFile earlier $earlier
    lassign [ragbias_run $clean {tile -leaf diode_unit -n 4} [list PDK_ROOT $kit PDK sky130A]] code output
    set handle [open $earlier]
    set kept [string trim [read $handle]]
    close $handle
    list $code [string match {ragbias: tile: Magic did not finish build/runs/tile-diode_array-*/tile.tcl, see build/runs/tile-diode_array-*/tile.log} [last_line $output]] $kept [file exists [file join $clean build netlist]]
} -result {1 1 earlier 0}

test tile-2.16 {a Magic other than 8.3 fails in one line} -body {
    set clean [scratch_project]
    set bin [makeDirectory oldmagic-[clock clicks]]
    makeFile "#!/bin/sh\necho 8.2.194" [file join $bin magic]
    file attributes [file join $bin magic] -permissions 0755
    lassign [ragbias_run $clean {tile -leaf diode_unit -n 4} [list PATH $bin:/usr/bin:/bin]] code output
    list $code [last_line $output] [file exists [file join $clean build]]
} -result {1 {ragbias: tile: Magic 8.3 is needed, 'magic --version' gives '8.2.194'} 0}

test tile-2.17 {a missing Magic fails in one line} -body {
    set clean [scratch_project]
    set bin [makeDirectory nomagic-[clock clicks]]
    lassign [ragbias_run $clean {tile -leaf diode_unit -n 4} [list PATH $bin:/usr/bin:/bin]] code output
    list $code [last_line $output] [file exists [file join $clean build]]
} -result {1 {ragbias: tile: magic is not on PATH} 0}

cleanupTests
