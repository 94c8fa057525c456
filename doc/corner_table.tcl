#!/usr/bin/env tclsh
# Corner table of the block guide

# Figures of the table: bench, figure, heading, format and the points of its row
set figures {
    dc ion_ma {ion, mA} %.4f *
    dc ioff_ua {ioff, uA} %.2f *
    dc vrev_v {vrev at 3.0 V, V} %.4f *vdd=3.0
    switch ton_ns {settle_on, ns} %.2f *
    switch toff_ns {settle_off, ns} %.2f *
    startup tstart_us {startup, us} %.3f *
    dc rgnd_ohm {rgnd at 3.0 V, ohm} %.3f *vdd=3.0
}

proc fail {message} {
    puts stderr "corner_table: $message"
    exit 1
}

# Read the figures that each bench printed at each point of a spec folder of signoff
proc read_spec {folder} {
    if {![file isdirectory $folder]} {
        fail "no spec folder $folder"
    }
    set values [dict create]
    foreach path [lsort [glob -nocomplain -directory $folder */*/command.log]] {
        set point [file tail [file dirname $path]]
        set bench [file tail [file dirname [file dirname $path]]]
        if {![regexp {^(.+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$} $point -> corner temp vdd]} {
            continue
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
            if {![string is double -strict $value]} {
                fail "$path: $name = $value is no number"
            }
            dict lappend values [list $bench $corner $name] [list "temp=$temp vdd=[format %.1f $vdd]" $value]
        }
    }
    if {[dict size $values] == 0} {
        fail "$folder holds no figures of a bench"
    }
    return $values
}

# Print the range of the points that match, or a dash where the log holds none
proc range {values key format points} {
    set list {}
    if {[dict exists $values $key]} {
        foreach entry [dict get $values $key] {
            lassign $entry point value
            if {[string match $points $point]} {
                lappend list $value
            }
        }
    }
    if {[llength $list] == 0} {
        return -
    }
    set low [format $format [tcl::mathfunc::min {*}$list]]
    set high [format $format [tcl::mathfunc::max {*}$list]]
    return [expr {$low eq $high ? $low : "$low to $high"}]
}

if {[llength $argv] != 2} {
    fail "usage: corner_table.tcl SCHEMATIC_SPEC EXTRACTED_SPEC"
}
lassign $argv schematic_folder extracted_folder
set schematic [read_spec $schematic_folder]
set extracted [read_spec $extracted_folder]
set corners {}
foreach corner {tt ss ff sf fs ss_rlow ff_rhigh} {
    foreach key [dict keys $extracted] {
        if {[lindex $key 1] eq $corner && $corner ni $corners} {
            lappend corners $corner
        }
    }
}

# Print one list-table a figure, schematic against extracted by corner
foreach {bench name heading format points} $figures {
    puts ".. list-table:: $heading, over the row's supplies and temperatures"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - corner"
    puts "     - schematic"
    puts "     - extracted"
    foreach corner $corners {
        set key [list $bench $corner $name]
        puts "   * - $corner"
        puts "     - [range $schematic $key $format $points]"
        puts "     - [range $extracted $key $format $points]"
    }
    puts ""
}
