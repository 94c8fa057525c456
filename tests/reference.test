# Reference bench tests
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Stand-ins for the copy units and the kit resistor
set stand_ins {
.subckt mirror_unit d g vss
Gcopy d vss g vss 1u
.ends
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
Rbody r0 r1 27.9k
.ends
}

# Read the bench without its title line
proc bench_body {} {
    global root
    set handle [open [file join $root bench reference.spice]]
    set text [read $handle]
    close $handle
    return [join [lrange [split $text \n] 1 end] \n]
}

# Make a stand-in reference whose output follows the code
proc stand_in_reference {current} {
    set code "(v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / max(v(vdd), 1)"
    set expression [string map [list CODE "($code)"] $current]
    return ".subckt reference vdd vss nbias trim0 trim1 trim2 gp gc\nBout nbias vss v = ($expression) / 2u\n.ends\n"
}

# Run the bench on a stand-in at one supply and temperature
proc bench_run {reference vdd temp} {
    global stand_ins
    set folder [makeDirectory reference-[clock clicks]]
    set handle [open [file join $folder run.sp] w]
    puts $handle "* reference bench on stand-ins\n.param vdd=$vdd\n.temp $temp"
    puts $handle $stand_ins
    puts $handle $reference
    puts $handle [bench_body]
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp < /dev/null 2>@1} output]
    cd $here
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(iref_ua|isupply_ua|rseg_kohm|trim_code) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures]
}

# Figures of a run that must pass
proc bench_figures {reference vdd temp} {
    lassign [bench_run $reference $vdd $temp] status figures
    if {[dict size $figures] != 4} {
        error "the bench printed [dict keys $figures], status $status"
    }
    return $figures
}

test reference-1.1 {the search takes the nearer code when it lies above 10 uA} -body {
    set figures [bench_figures [stand_in_reference "8.6u + 0.5u * CODE"] 3.3 27]
    list [dict get $figures trim_code] [near [dict get $figures iref_ua] 10.1 1e-4]
} -result {3 1}

test reference-1.2 {the search takes the nearer code when it lies below 10 uA} -body {
    set figures [bench_figures [stand_in_reference "8.4u + 0.5u * CODE"] 3.3 27]
    list [dict get $figures trim_code] [near [dict get $figures iref_ua] 9.9 1e-4]
} -result {3 1}

test reference-1.3 {an output low at every code takes the top code} -body {
    dict get [bench_figures [stand_in_reference "5u + 0.5u * CODE"] 3.3 27] trim_code
} -result 7

test reference-1.4 {an output high at every code takes code 0} -body {
    dict get [bench_figures [stand_in_reference "12u + 0.5u * CODE"] 3.3 27] trim_code
} -result 0

test reference-1.5 {the code is searched at 27 C and held at the run's 125 C} -body {
    set figures [bench_figures [stand_in_reference "(8.6u + 0.5u * CODE) * (1 + 0.01 * (temper - 27))"] 3.3 125]
    list [dict get $figures trim_code] [near [dict get $figures iref_ua] [expr {10.1 * 1.98}] 1e-4]
} -result {3 1}

test reference-1.6 {the code is searched at 3.3 V and held at the run's 3.0 V} -body {
    set figures [bench_figures [stand_in_reference "(8.6u + 0.5u * CODE) * v(vdd) / 3.3"] 3.0 27]
    list [dict get $figures trim_code] [near [dict get $figures iref_ua] [expr {10.1 * 3.0 / 3.3}] 1e-4]
} -result {3 1}

test reference-1.7 {the segment's resistance is printed in kohm} -body {
    near [dict get [bench_figures [stand_in_reference "8.6u + 0.5u * CODE"] 3.3 27] rseg_kohm] 27.9 1e-6
} -result 1

test reference-1.8 {a deck without the reference prints no figure and fails} -body {
    lassign [bench_run "" 3.3 27] status figures
    list [expr {$status != 0}] [dict exists $figures iref_ua]
} -result {1 0}

test reference-1.9 {a garbled reference prints no output figure} -body {
    lassign [bench_run [stand_in_reference "8.6u + * CODE"] 3.3 27] status figures
    dict exists $figures iref_ua
} -result 0

cleanupTests
puts "reference: [set ::tcltest::numTests(Passed)] passed, [set ::tcltest::numTests(Failed)] failed"
