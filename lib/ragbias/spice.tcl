# ragbias ngspice runs
namespace eval ragbias::spice {
    variable marker "ragbias: deck done"
    variable seconds 0.0
    variable runs 0
}

# Lines that end every control block
proc ragbias::spice::finish {} {
    variable marker
    return [list "echo $marker" quit .endc .end]
}

# Keep a command's run folder when asked, or delete it
proc ragbias::spice::release {command job keep} {
    if {$keep} {
        ragbias::say $command "kept the runs in $job"
    } else {
        file delete -force $job
    }
}

# Run one deck in its own folder, single-threaded
proc ragbias::spice::run {command folder name lines outputs} {
    variable marker
    variable seconds
    variable runs
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    foreach output $outputs {
        file delete -force [file join $folder $output]
    }
    if {[auto_execok ngspice] eq ""} {
        ragbias::fail "$command: ngspice is not on PATH"
    }

    set here [pwd]
    set ::env(OMP_NUM_THREADS) 1
    set start [clock milliseconds]
    cd $folder
    set status [catch {exec ngspice -b -o $name.log $name.sp < /dev/null > /dev/null 2> $name.err} message]
    cd $here
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
    set seconds [expr {$seconds + $elapsed}]
    incr runs

    # Accept only a whole run
    set text ""
    if {[file isfile $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    set written 1
    foreach output $outputs {
        set path [file join $folder $output]
        if {![file isfile $path] || [file size $path] == 0} {
            set written 0
        }
    }
    if {$status || !$written || [string first $marker $text] < 0 || [regexp -line -nocase {^\s*error} $text]} {
        ragbias::fail "$command: ngspice failed in $folder, see $log"
    }
    return $elapsed
}

# Read a table that wrdata wrote with one scale and vector names
proc ragbias::spice::table {command path columns} {
    if {![file isfile $path]} {
        ragbias::fail "$command: ngspice wrote no $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            ragbias::fail "$command: $path line $number has [llength $values] values, not $columns"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                ragbias::fail "$command: $path line $number: cannot read '$value'"
            }
        }
        lappend rows $values
    }
    if {![llength $rows]} {
        ragbias::fail "$command: $path holds no data"
    }
    return $rows
}
