# Magic layout reader tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

set leaf [file join $root mag diode_unit.mag]
set cases [file join $root tests cases]

test mag-1.1 {the unit's bounding box is its guard ring} -body {
    ragbias::mag::bbox [ragbias::mag::read $leaf]
} -result {-1820 -1820 1820 1820}

test mag-1.2 {the unit's ports come in index order} -body {
    lmap port [ragbias::mag::ports [ragbias::mag::read $leaf]] {dict get $port name}
} -result {anode cathode vss}

test mag-1.3 {ports are sorted by index whatever their order in the file} -body {
    set first [lmap port [ragbias::mag::ports [ragbias::mag::read [file join $cases ports_forward.mag]]] {dict get $port name}]
    set second [lmap port [ragbias::mag::ports [ragbias::mag::read [file join $cases ports_reversed.mag]]] {dict get $port name}]
    list $first $second
} -result {{low high} {low high}}

test mag-1.4 {a layout without magscale is read in 10 nm units} -body {
    ragbias::mag::bbox [ragbias::mag::read [file join $cases ports_forward.mag]]
} -result {0 0 1000 500}

test mag-1.5 {the guard ring net reaches every edge of the unit} -body {
    set layout [ragbias::mag::read $leaf]
    set vss [lindex [ragbias::mag::ports $layout] 2]
    set boxes [ragbias::mag::net_boxes $layout $vss]
    set left 0
    set right 0
    foreach box $boxes {
        if {[lindex $box 0] == -1820} { set left 1 }
        if {[lindex $box 2] == 1820} { set right 1 }
    }
    list $left $right
} -result {1 1}

test mag-1.6 {the anode net stays inside the cathode ring} -body {
    set layout [ragbias::mag::read $leaf]
    set anode [lindex [ragbias::mag::ports $layout] 0]
    set widest 0
    foreach box [ragbias::mag::net_boxes $layout $anode] {
        set widest [expr {max($widest, abs([lindex $box 0]), abs([lindex $box 2]))}]
    }
    set widest
} -result 325

test mag-2.1 {a missing layout fails} -body {
    user_error {ragbias::mag::read [file join $cases no_such_cell.mag]}
} -match glob -result {no layout *no_such_cell.mag}

test mag-2.2 {a file that is not a Magic layout fails} -body {
    user_error {ragbias::mag::read [file join $cases not_magic.mag]}
} -match glob -result {*is not a Magic layout*}

test mag-2.3 {a garbled rectangle fails with its line} -body {
    user_error {ragbias::mag::read [file join $cases garbled_unit.mag]}
} -match glob -result {*garbled_unit.mag line 7: cannot read*}

test mag-2.4 {a layout cut short fails} -body {
    user_error {ragbias::mag::read [file join $cases truncated_unit.mag]}
} -match glob -result {*ends before its << end >> line}

test mag-2.5 {a label on a non-metal layer cannot be followed} -body {
    set layout [ragbias::mag::read [file join $cases ports_forward.mag]]
    user_error {ragbias::mag::net_boxes $layout [dict create name x layer nwell box {0 0 0 0} port 1]}
} -result {label x is on nwell, not on a metal}

cleanupTests
