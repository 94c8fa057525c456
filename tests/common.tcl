# Test set-up shared by the suites
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests scratch]
configure -tmpdir [file join $root build tests scratch]
lappend auto_path [file join $root lib]
package require ragbias
source [file join $root lib ragbias mag.tcl]
source [file join $root lib ragbias tile.tcl]

# Catch a user error's message
proc user_error {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "RAGBIAS"} {
            return $message
        }
        return -options $options $message
    }
    return ""
}

# Make a scratch project with the leaf cells
proc scratch_project {} {
    global root
    set folder [makeDirectory scratch-[clock clicks]]
    file mkdir [file join $folder mag]
    foreach leaf [glob -directory [file join $root mag] *.mag] {
        file copy $leaf [file join $folder mag]
    }
    return $folder
}

# Run the launcher in a folder, with changes to the environment
proc ragbias_run {folder arguments {environment {}}} {
    global root env
    set saved {}
    foreach {name value} $environment {
        if {[info exists env($name)]} {
            lappend saved $name $env($name)
        } else {
            lappend saved $name ""
        }
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh [file join $root bin ragbias] {*}$arguments 2>@1} output options]
    cd $here
    foreach {name value} $saved {
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

# Compare within a relative tolerance
proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Last line of an output
proc last_line {text} {
    lindex [split [string trim $text] \n] end
}
