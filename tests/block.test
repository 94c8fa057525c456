# ragbias block bench tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias block.tcl]

set cases [file join $root tests cases block]
set pd2nw sky130_fd_pr__diode_pd2nw_05v5
set lvt sky130_fd_pr__diode_pd2nw_05v5_lvt

# Read a case file
proc case_text {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# List the parameters of every kit diode instance by cell and name, each sorted by key
proc kit_parameters {text} {
    set result {}
    dict for {cell body} [ragbias::netlist::parse $text] {
        foreach item [dict get $body instances] {
            if {![string match sky130_fd_pr__*diode* [dict get $item cell]]} {
                continue
            }
            set parameters [dict get $item parameters]
            set sorted {}
            foreach key [lsort [dict keys $parameters]] {
                lappend sorted $key [dict get $parameters $key]
            }
            lappend result "$cell [dict get $item name]" $sorted
        }
    }
    return $result
}

# Run a deck of the cases in a scratch folder, single-threaded
proc ngspice_case {name output} {
    global cases
    set folder [makeDirectory block-[file rootname $name]-[clock clicks]]
    file copy [file join $cases $name] $folder
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b -o run.log $name < /dev/null 2>@1}]
    cd $here
    if {$status || ![file isfile [file join $folder $output]]} {
        error "ngspice failed on $name, see [file join $folder run.log]"
    }
    return [file join $folder $output]
}

# Run a switching deck and read its current and control waves
proc switch_case {name} {
    set path [ngspice_case switch_$name.sp switch.data]
    return [ragbias::wave::read $path {current on}]
}

# Time both edges of a switching wave against a 10% band, from the 1.65 V points of a 3.3 V control
proc switch_times {wave on off} {
    ragbias::wave::switching [dict get $wave time] [dict get $wave current] [dict get $wave on] 1.65 $on $off 0.1
}

# Run the block bench with the SIGNOFF_ variables given, the others unset
proc block_bench {folder bench variables} {
    global root env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env $variables
    set status [catch {exec tclsh [file join $root bench block.tcl] $bench \
        > [file join $folder bench.out] 2> [file join $folder bench.err]}]
    array unset env SIGNOFF_*
    array set env $saved
    set outputs [list $status]
    foreach name {bench.out bench.err} {
        set handle [open [file join $folder $name]]
        lappend outputs [string trim [read $handle]]
        close $handle
    }
    return $outputs
}

# Setting rs_int

test block-1.1 {every unit of a diode_unit array gets rs_int=0 on its one kit diode statement} -body {
    set text [case_text unit_array.spice]
    set before [llength [ragbias::netlist::unzeroed $text]]
    lassign [ragbias::netlist::zero_rs $text] zeroed count
    list $before $count [lindex [split $zeroed \n] 2] [ragbias::netlist::unzeroed $zeroed] \
        [expr {[lreplace [split $zeroed \n] 2 2] eq [lreplace [split $text \n] 2 2]}]
} -result [list 1 1 "XD1 anode cathode $pd2nw area=0.4096 perim=2.56 rs_int=0" {} 1]

test block-1.2 {every unit of a flat array of four gets rs_int=0} -body {
    lassign [ragbias::netlist::zero_rs [case_text flat_array.spice]] zeroed count
    list $count [kit_parameters $zeroed] [ragbias::netlist::unzeroed $zeroed]
} -result [list 4 [concat {*}[lmap unit {X0 X1 X2 X3} {
    list "diode_array $unit" {area 0.4096 perim 2.56 rs_int 0}
}]] {}]

test block-2.1 {a unit with rs_int=0 set already keeps its parameters and is counted} -body {
    set text [case_text zeroed.spice]
    lassign [ragbias::netlist::zero_rs $text] zeroed count
    list [ragbias::netlist::unzeroed $text] $count [expr {[kit_parameters $zeroed] eq [kit_parameters $text]}] \
        [kit_parameters $zeroed]
} -result {{} 1 1 {{diode_unit XD1} {area 0.4096 perim 2.56 rs_int 0}}}

test block-2.2 {a second pass changes nothing} -body {
    lassign [ragbias::netlist::zero_rs [case_text zeroed.spice]] once
    lassign [ragbias::netlist::zero_rs $once] twice count
    list [expr {$twice eq $once}] $count
} -result {1 1}

test block-2.3 {a unit with rs_int=1e-9 gets rs_int=0} -body {
    set text [case_text small_rs.spice]
    set before [llength [ragbias::netlist::unzeroed $text]]
    lassign [ragbias::netlist::zero_rs $text] zeroed count
    list $before $count [lindex [split $zeroed \n] 2] [ragbias::netlist::unzeroed $zeroed]
} -result [list 1 1 "XD1 anode cathode $pd2nw area=0.4096 perim=2.56 rs_int=0" {}]

test block-3.1 {a pw2nd_05v5 unit gets rs_int=0 and a pd2nw_05v5_lvt unit is left and named} -body {
    set text [case_text other_kinds.spice]
    lassign [ragbias::netlist::zero_rs $text] zeroed count
    list $count [kit_parameters $zeroed] [expr {[lindex [split $zeroed \n] 5] eq [lindex [split $text \n] 5]}] \
        [ragbias::netlist::unzeroed $zeroed]
} -result [list 1 {{pw2nd_unit XD1} {area 0.4096 perim 2.56 rs_int 0} {lvt_unit XD1} {area 0.4096 perim 2.56}} 1 \
    [list "XD1 ($lvt) in lvt_unit, line 6"]]

# Garbled instance lines

test block-4.1 {a kit diode with one node fails} -body {
    user_error {ragbias::netlist::zero_rs [case_text one_node.spice]}
} -result {line 3: the kit diode XD1 has 1 nodes, not 2}

test block-4.2 {a last parameter written area= with no value fails} -body {
    user_error {ragbias::netlist::zero_rs [case_text empty_last.spice]}
} -result {line 3: cannot read the parameter 'area=' of XD1}

test block-4.3 {a first parameter written area= with no value fails} -body {
    string match {line 3: *area*} [user_error {ragbias::netlist::zero_rs [case_text empty_inner.spice]}]
} -result 1

test block-4.4 {a bare word after the parameters fails} -body {
    user_error {ragbias::netlist::zero_rs [case_text bare_word.spice]}
} -result "line 3: 'XD1 anode cathode $pd2nw area=0.4096 perim=2.56 big' has a parameter before its cell"

test block-4.5 {a parameter set twice, in either case, fails} -body {
    user_error {ragbias::netlist::zero_rs [case_text set_twice.spice]}
} -result {line 3: XD1 sets area twice}

test block-4.6 {continued instance lines are joined and each rewritten on one line} -body {
    lassign [ragbias::netlist::zero_rs [case_text continued.spice]] zeroed count
    list $count [split [string trimright $zeroed] \n]
} -result [list 2 [list \
    "* diode_unit split in two halves, on continued lines" \
    ".subckt diode_unit anode cathode vss" \
    "XD1 anode cathode $pd2nw area=0.2048 perim=1.92 rs_int=0" \
    "XD2 anode cathode $pd2nw area=0.2048 perim=1.92 rs_int=0" \
    ".ends"]]

# The bench's refusal

test block-5.1 {the switch bench refuses an array with an lvt unit before any ngspice run} -body {
    set folder [makeDirectory block-bench-[clock clicks]]
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle [join [ragbias::card::includes [ragbias::card::load tt] $pd2nw] \n]
    close $handle
    lassign [block_bench $folder switch [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $cases arm_bias_lvt.spice] SIGNOFF_VDD 3.3 SIGNOFF_TEMP 27]] status output errors
    list $status [llength [split $errors \n]] \
        [expr {$errors eq "switch: the kit diode XD1 ($lvt) in lvt_unit, line 6 is left without rs_int=0, so no run is made"}] \
        [regexp -line {^\w+ = } $output] [glob -nocomplain -directory $folder *.sp */*.sp]
} -result {1 1 1 0 {}}

test block-5.2 {the bench refuses to run without SIGNOFF_VDD} -body {
    set folder [makeDirectory block-bench-[clock clicks]]
    lassign [block_bench $folder switch [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $cases arm_bias_lvt.spice] SIGNOFF_TEMP 27]] status output errors
    list $status $output $errors
} -result {1 {} {switch: SIGNOFF_VDD is not set, so this bench runs only under signoff}}

# Probes of the array current

test block-6.1 {each unit under top, array and unit gives one probe, and diodes between other nets none} -body {
    ragbias::netlist::probes [case_text hierarchy.spice] top xdut anode cathode
} -result [lmap unit {0 1 2} {string cat "@d.xdut.xarray.xunit$unit.xd1.d$pd2nw\[id\]"}]

test block-6.2 {a missing top fails} -body {
    user_error {ragbias::netlist::probes [case_text hierarchy.spice] arm_bias xdut anode cathode}
} -result {the netlist has no subcircuit arm_bias}

test block-6.3 {a subcircuit that holds itself fails} -body {
    user_error {ragbias::netlist::probes [case_text holds_itself.spice] top xdut anode cathode}
} -result {the subcircuit loop holds itself}

test block-6.4 {an instance with fewer nodes than its cell's ports fails} -body {
    user_error {ragbias::netlist::probes [case_text port_count.spice] top xdut anode cathode}
} -result {line 6: xunit0 has 2 nodes but unit has 3 ports}

test block-6.5 {ngspice: the probes of two units add up to the 10 uA forced through them} -body {
    set kit [ragbias::card::load tt]
    lassign [ragbias::netlist::zero_rs [case_text two_units.spice]] text
    set probes [ragbias::netlist::probes $text top xdut anode cathode]
    set folder [makeDirectory block-probes-[clock clicks]]
    set handle [open [file join $folder probes.sp] w]
    puts $handle [join [concat [list "* probes of two units"] [ragbias::card::includes $kit $pd2nw] [list $text \
        "Xdut 0 anode cathode top" "Iforce 0 anode dc 10u" "Vcathode cathode 0 0" \
        .control op "let total = [join $probes { + }]" "print total" .endc .end]] \n]
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b probes.sp < /dev/null 2>@1} output]
    cd $here
    list $status [llength $probes] [expr {[regexp -line {^total = (\S+)\s*$} $output -> total] && [near $total 10e-6 1e-3]}]
} -result {0 2 1}

# Switching from ngspice waves

test block-7.1 {ngspice: an ON current entering its band 19.9 ns after the control's rise settles within 20 ns} -body {
    lassign [switch_times [switch_case under] 2e-3 0] ton
    list [near $ton 19.9e-9 1e-6] [expr {$ton < 20e-9}]
} -result {1 1}

test block-7.2 {ngspice: an ON current entering its band 20.1 ns after the control's rise misses 20 ns} -body {
    lassign [switch_times [switch_case over] 2e-3 0] ton
    list [near $ton 20.1e-9 1e-6] [expr {$ton > 20e-9}]
} -result {1 1}

# Leaves the band at 2.2 mA on the way to 2.4 mA at 35 ns, and is back at 37.5 ns
test block-7.3 {ngspice: after an excursion above the band the last entry counts, not the first} -body {
    lassign [switch_times [switch_case reentry] 2e-3 0] ton
    near $ton 27.5e-9 1e-6
} -result 1

# Band 0.1 * 1.99 mA, so 9/10 of each ramp, 9 ns of 10 ns and 4.5 ns of 5 ns
test block-7.4 {ngspice: ramps between 10 uA and 2 mA give ton 9 ns and toff 4.5 ns} -body {
    lassign [switch_times [switch_case steps] 2e-3 10e-6] ton toff
    list [near $ton 9e-9 1e-6] [near $toff 4.5e-9 1e-6]
} -result {1 1}

test block-7.5 {ngspice: the falling step ends in the band 4.2 ns after the control's fall} -body {
    lassign [switch_times [switch_case under] 2e-3 0] ton toff
    near $toff 4.2e-9 1e-6
} -result 1

test block-7.6 {ngspice: an ON current still outside its band when the control falls fails} -body {
    set wave [switch_case late_on]
    string match {OFF to ON: *} [user_error {switch_times $wave 2e-3 0}]
} -result 1

test block-7.7 {ngspice: an OFF current that stays at 0.5 mA fails} -body {
    set wave [switch_case late_off]
    string match {ON to OFF: *} [user_error {switch_times $wave 2e-3 0}]
} -result 1

test block-7.8 {equal ON and OFF currents fail} -body {
    set wave [switch_case under]
    user_error {switch_times $wave 2e-3 2e-3}
} -result {the ON and OFF currents are equal, so the step has no band}

test block-7.9 {ngspice: a control wave that never falls fails} -body {
    set wave [switch_case no_fall]
    string match {the control wave does not fall through 1.65 after its rise at *} [user_error {switch_times $wave 2e-3 0}]
} -result 1

# Start-up of several waves

# Into 10 uA and 2 mA, entering their 5% bands 0.5 us (fast) or 1.5 us (slow) after a ramp ending at 10 us
set startup_times {0 10e-6 11e-6 12e-6 13e-6}
set fast {0 9e-6 10e-6 10e-6 10e-6}
set slow {0 1.6e-3 1.8e-3 2e-3 2e-3}

test block-8.1 {of two waves, the slower second wins} -body {
    set result [ragbias::wave::slowest_startup $startup_times [list [list reference $fast 10e-6] [list current $slow 2e-3]] 0.05 10e-6]
    list [near [dict get $result tstart] 1.5e-6] [dict get $result slowest] [dict exists $result outside]
} -result {1 current 0}

test block-8.2 {of two waves, the slower first wins} -body {
    set result [ragbias::wave::slowest_startup $startup_times [list [list current $slow 2e-3] [list reference $fast 10e-6]] 0.05 10e-6]
    list [near [dict get $result tstart] 1.5e-6] [dict get $result slowest]
} -result {1 current}

test block-8.3 {two waves settled before the ramp ends give 0} -body {
    set signals [list [list current {0 2e-3 2e-3} 2e-3] [list reference {0 10e-6 10e-6} 10e-6]]
    dict get [ragbias::wave::slowest_startup {0 9e-6 13e-6} $signals 0.05 10e-6] tstart
} -result 0.0

test block-8.4 {a wave ending 5.1% high is outside, and no tstart is given} -body {
    set signals [list [list current $slow 2e-3] [list reference {0 9e-6 10.51e-6 10.51e-6 10.51e-6} 10e-6]]
    set result [ragbias::wave::slowest_startup $startup_times $signals 0.05 10e-6]
    list [dict get $result outside] [dict exists $result tstart] [near [dict get $result ends reference] 5.1 1e-6] \
        [expr {[dict get $result ends current] < 1e-4}]
} -result {reference 0 1 1}

# Comes down from 11 uA at the ramp's end and passes 10.5 uA 0.5/0.51 of the way to 10.49 uA
test block-8.5 {a wave ending 4.9% high gets a tstart} -body {
    set signals [list [list reference {0 9e-6 11e-6 10.49e-6 10.49e-6} 10e-6]]
    set result [ragbias::wave::slowest_startup {0 9e-6 10e-6 11e-6 13e-6} $signals 0.05 10e-6]
    list [dict exists $result outside] [near [dict get $result tstart] [expr {1e-6 * 0.5 / 0.51}]] [dict get $result slowest]
} -result {0 1 reference}

test block-8.6 {a wave given as two elements fails} -body {
    user_error {ragbias::wave::slowest_startup $startup_times [list [list current $slow]] 0.05 10e-6}
} -result "a wave is a name, its values and its final value, not 'current {$slow}'"

test block-8.7 {no waves fail} -body {
    user_error {ragbias::wave::slowest_startup $startup_times {} 0.05 10e-6}
} -result {no waves to time}

# Bench decks and logs

test block-9.1 {a deck is split into title, circuit and control lines} -body {
    set parts [ragbias::block::deck [file join $cases deck_good.sp]]
    list [dict get $parts title] [llength [dict get $parts circuit]] [dict get $parts control]
} -result {{* block deck case} 3 {op {print v(anode)}}}

test block-9.2 {a deck without a control block fails} -body {
    user_error {ragbias::block::deck [file join $cases deck_no_control.sp]}
} -result "[file join $cases deck_no_control.sp] must hold exactly one .control block"

test block-9.3 {a deck with two control blocks fails} -body {
    user_error {ragbias::block::deck [file join $cases deck_two_controls.sp]}
} -result "[file join $cases deck_two_controls.sp] must hold exactly one .control block"

test block-9.4 {a deck without the final .end fails} -body {
    user_error {ragbias::block::deck [file join $cases deck_no_end.sp]}
} -result "[file join $cases deck_no_end.sp] must end with .endc and .end"

test block-9.5 {figures are read from name = number lines only} -body {
    ragbias::block::figures [file join $cases figures_good.txt]
} -result {ion_ma 2.001 ioff_ua -0.0015 trim_code 5.0}

test block-9.6 {a garbled figure fails} -body {
    user_error {ragbias::block::figures [file join $cases figures_garbled.txt]}
} -result "[file join $cases figures_garbled.txt]: ioff_ua = -1.5e-3O is not a finite number"

test block-9.7 {a figure printed twice fails} -body {
    user_error {ragbias::block::figures [file join $cases figures_twice.txt]}
} -result "[file join $cases figures_twice.txt]: ion_ma is printed twice"

test block-9.8 {a missing log fails} -body {
    user_error {ragbias::block::figures [file join $cases absent.log]}
} -result "no log [file join $cases absent.log]"

# Measurements on wrdata files

test block-10.1 {ngspice: both edges of a switching run against its dc currents} -body {
    lassign [ragbias::block::switching [ngspice_case switch_steps.sp switch.data] 3.3 2e-3 10e-6] ton toff
    list [near $ton 9e-9 1e-6] [near $toff 4.5e-9 1e-6]
} -result {1 1}

# The current enters 1.9 mA at 10.5 us and the reference 9.5 uA at 11 us
test block-10.2 {ngspice: the start-up of a run is its slower wave's} -body {
    set result [ragbias::block::startup [ngspice_case startup_two.sp startup.data] 10e-6 2e-3 10e-6]
    list [near [dict get $result tstart] 1e-6 1e-6] [dict get $result slowest] \
        [expr {[dict get $result ends current] < 1e-4}] [expr {[dict get $result ends reference] < 1e-4}]
} -result {1 reference 1 1}

test block-10.3 {a missing switching file fails} -body {
    set path [file join [makeDirectory block-absent-[clock clicks]] switch.data]
    expr {[user_error {ragbias::block::switching $path 3.3 2e-3 10e-6}] eq "$path: no such file"}
} -result 1

test block-10.4 {a garbled start-up file fails} -body {
    set path [ngspice_case startup_two.sp startup.data]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [join [lreplace $lines 2 2 [string map {e- O-} [lindex $lines 2]]] \n]
    close $handle
    string match "$path line 3: '*O-*' is not a finite number" [user_error {ragbias::block::startup $path 10e-6 2e-3 10e-6}]
} -result 1

# Ground-path wiring added to rgnd
set extracted "* The cells of bench dc\n* arm_bias, extracted by Magic\n.subckt arm_bias vdd vss on anode cathode trim0 trim1 trim2\nX0 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\nC0 a b 1f\n.ends"

proc rgnd_file {text} {
    set path [file join [makeDirectory rgnd] arm_bias.rgnd]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test block-7.1 {a capacitance-only extraction takes the hand calculation of the wiring} -body {
    lindex [ragbias::block::ground_wiring $extracted [rgnd_file "# calculated\ntop_ohm = 0.8\nwiring_ohm = 2.0512\n"]] 0
} -result 2.0512

test block-7.2 {an extraction with its own wiring resistance takes nothing} -body {
    lindex [ragbias::block::ground_wiring "$extracted\nR0 a b 0.5" [rgnd_file "wiring_ohm = 2.0512\n"]] 0
} -result 0.0

test block-7.3 {a schematic takes nothing} -body {
    lindex [ragbias::block::ground_wiring "* arm_bias schematic\n.subckt arm_bias vdd vss" [rgnd_file "wiring_ohm = 2.0512\n"]] 0
} -result 0.0

test block-7.4 {a missing hand calculation fails} -body {
    user_error {ragbias::block::ground_wiring $extracted /nonexistent/arm_bias.rgnd}
} -result {no hand calculation /nonexistent/arm_bias.rgnd of the ground path, which make mag writes with arm_bias}

test block-7.5 {a garbled hand calculation fails} -body {
    set path [rgnd_file "wiring_ohm = two\n"]
    string equal [user_error {ragbias::block::ground_wiring $extracted $path}] "$path holds no wiring_ohm figure"
} -result 1

cleanupTests
