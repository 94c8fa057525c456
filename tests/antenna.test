# Antenna check tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias antenna.tcl]

set cases [file join $root tests cases antenna]
set fixture [file join $root tests fixtures antenna arm_bias_without_diodes.txt]

proc log {name} {
    global cases
    set handle [open [file join $cases $name.txt]]
    set text [read $handle]
    close $handle
    return $text
}

proc violations {name} {
    ragbias::antenna::report reference [log $name]
}

proc ratios {violations} {
    lmap violation $violations {dict get $violation ratio}
}

# Reading a report
test antenna-1.1 {a report without a violation gives none} -body {
    violations clean
} -result {}

test antenna-1.2 {two violations are read in the order of the report} -body {
    list [ratios [violations two_rising]] [ratios [violations two_falling]]
} -result {{536.418 612.5} {612.5 536.418}}

test antenna-1.3 {a violation gives its layer, limit, use and gate in um} -body {
    set violation [lindex [violations two_rising] 0]
    list [dict get $violation layer] [dict get $violation limit] [dict get $violation use] \
        [lmap value [dict get $violation gate] {format %.3f $value}]
} -result {metal3 400.0 XN {24.025 103.360 24.525 104.360}}

test antenna-1.4 {a ratio just past its limit is a violation} -body {
    ratios [violations just_past]
} -result {400.001}

test antenna-1.5 {a violation just under its limit cannot be read} -body {
    user_error {violations just_under}
} -result {antenna: reference: a violation in XN gives the ratio 399.999, not above its limit 400}

test antenna-1.6 {a contact violation names its plane} -body {
    lmap violation [violations contact] {dict get $violation layer}
} -result {{metal3 contact}}

test antenna-1.7 {a garbled ratio fails} -body {
    user_error {violations garbled_ratio}
} -result {antenna: the ratio of a gate in XN of reference must be a number, not '53x6.4'}

test antenna-1.8 {a violation without its gate line fails} -body {
    user_error {violations missing_gate}
} -result {antenna: reference: cannot read the line 'Antenna rect (9714 22738) to (9782 22744)' of the violation in XN}

test antenna-1.9 {a line the check does not know fails} -body {
    user_error {violations stray_line}
} -result {antenna: reference: cannot read the line 'Antenna check stopped'}

test antenna-1.10 {a check that did not finish fails} -body {
    user_error {violations unfinished}
} -result {antenna: reference: antennacheck did not run to its end}

test antenna-1.11 {an empty log fails} -body {
    user_error {violations empty}
} -result {antenna: reference: Magic did not load the cell}

test antenna-1.12 {a cell that Magic could not read fails} -body {
    user_error {violations not_read}
} -result {antenna: reference: Magic could not read reference}

test antenna-1.13 {an empty cell fails} -body {
    user_error {violations empty_cell}
} -result {antenna: reference: Magic loaded an empty cell}

test antenna-1.14 {a log of another cell fails} -body {
    user_error {ragbias::antenna::report arm_bias [log clean]}
} -result {antenna: arm_bias: Magic did not load the cell}

# Summing up
test antenna-2.1 {the summary names the worst violation in either order} -body {
    list [ragbias::antenna::summary 2 [violations two_rising]] [ragbias::antenna::summary 2 [violations two_falling]]
} -result [lrepeat 2 {2 cells checked, 2 gates over their antenna limit in reference, the worst 612.5 against 400 on metal2 of reference}]

test antenna-2.2 {the worst is the one furthest past its own limit} -body {
    set first [dict create cell a layer metal3 ratio 800.0 limit 2600.0]
    set second [dict create cell b layer metal2 ratio 450.0 limit 400.0]
    list [ragbias::antenna::summary 2 [list $first $second]] [ragbias::antenna::summary 2 [list $second $first]]
} -result [lrepeat 2 {2 cells checked, 2 gates over their antenna limit in a, b, the worst 450.0 against 400 on metal2 of b}]

test antenna-2.3 {a clean run says so} -body {
    ragbias::antenna::summary 12 {}
} -result {12 cells checked, no gate over its antenna limit}

test antenna-2.4 {a violation's line gives its cell, layer, ratio and gate} -body {
    ragbias::antenna::line [lindex [violations two_rising] 0]
} -result {reference: metal3 ratio 536.4 over its limit 400 at the gate (24.025, 103.360) to (24.525, 104.360) um in XN}

# Reading the configurations
test antenna-3.1 {the laid-out cells and search folders of two configurations add up} -body {
    ragbias::antenna::cells [list [file join $cases two_configurations_a.toml] [file join $cases two_configurations_b.toml]]
} -result {{reference build/mag/reference.mag arm_bias build/mag/arm_bias.mag varactor_bias build/mag/varactor_bias.mag} {mag build/mag mag/extra}}

test antenna-3.2 {the project's configuration lists the top cell} -body {
    lassign [ragbias::antenna::cells [list [file join $root signoff arm_bias.toml]]] cells folders
    list [dict get $cells arm_bias] [dict get $cells reference] $folders
} -result {build/mag/arm_bias.mag build/mag/reference.mag {mag build/mag}}

test antenna-3.3 {a cell without a name fails} -body {
    user_error {ragbias::antenna::cells [list [file join $cases no_name.toml]]}
} -match glob -result {antenna: */no_name.toml has a \[\[cell\]\] without a name at line 4}

test antenna-3.4 {a layout that is not a Magic cell fails} -body {
    user_error {ragbias::antenna::cells [list [file join $cases gds_layout.toml]]}
} -match glob -result {antenna: */gds_layout.toml lays reference out in build/gds/reference.gds, which is not a Magic cell}

test antenna-3.5 {a configuration without a laid-out cell fails} -body {
    user_error {ragbias::antenna::cells [list [file join $cases no_layout.toml]]}
} -match glob -result {antenna: */no_layout.toml lay no cell out}

test antenna-3.6 {one cell laid out in two files fails} -body {
    user_error {ragbias::antenna::cells [list [file join $cases two_configurations_a.toml] [file join $cases clash.toml]]}
} -result {antenna: reference is laid out in both build/mag/reference.mag and mag/reference.mag}

test antenna-3.7 {a missing configuration fails} -body {
    user_error {ragbias::antenna::cells [list [file join $cases nothing.toml]]}
} -match glob -result {antenna: no configuration */nothing.toml}

# The top cell without its trim diodes, against a hand calculation
test antenna-4.1 {the trim gates' ratio is the metal3 riser's sidewall over the gate} -body {
    set handle [open $fixture]
    set violations [ragbias::antenna::report arm_bias [read $handle]]
    close $handle

    # The trim0 riser of that layout, metal3 from (9714 22738) to (9782 54406) in Magic's units of 5 nm
    set width [expr {(9782 - 9714) * 0.005}]
    set length [expr {(54406 - 22738) * 0.005}]

    # Take the thickness of metal3 from the tech file and the trim gate from the schematic
    set handle [open [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    regexp -line {^\s*height allm3\s+\S+\s+(\S+)} [read $handle] -> thickness
    close $handle
    set handle [open [file join $root netlist reference.spice]]
    regexp -line {^XS0 .* w=(\S+) l=(\S+)$} [read $handle] -> gate_width gate_length
    close $handle
    set hand [expr {2 * ($width + $length) * $thickness / ($gate_width * $gate_length)}]

    set gate [dict get [lindex $violations 0] gate]
    list [llength $violations] [expr {$length > 100}] \
        [expr {abs([dict get [lindex $violations 0] ratio] / $hand - 1) < 0.01}] \
        [format "%.2f %.2f" [expr {[lindex $gate 2] - [lindex $gate 0]}] [expr {[lindex $gate 3] - [lindex $gate 1]}]] \
        [format "%.2f %.2f" $gate_length $gate_width]
} -result {3 1 1 {0.50 1.00} {0.50 1.00}}

# Running the check
proc check {args} {
    global root
    set status [catch {exec tclsh [file join $root checks antenna.tcl] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $status [lrange $lines end-1 end]]
}

test antenna-5.1 {the check of a drawn unit passes} -body {
    check [file join $cases unit.toml]
} -result {0 {{antenna: 1 cells checked, no gate over its antenna limit} {antenna: PASS}}}

test antenna-5.2 {a missing layout fails the check} -body {
    check [file join $cases missing_layout.toml]
} -result {1 {{antenna: 1 of 1 cells could not be checked} {antenna: FAIL}}}

test antenna-5.3 {the check without a configuration fails} -body {
    check
} -result {1 {{antenna: usage: checks/antenna.tcl CONFIGURATION...} {antenna: FAIL}}}

cleanupTests
