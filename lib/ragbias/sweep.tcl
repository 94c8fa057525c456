# ragbias proof sweep
namespace eval ragbias::sweep {
    variable limit 20.0
    variable held {ion ton toff}
    variable shown {ion ion_error_pct ton ton_error_pct toff toff_error_pct {loop gain} loop_gain_error_pct unity unity_error_pct}
}

# Read the driver_proof figures that signoff sim printed for one point
proc ragbias::sweep::figures {path} {
    variable shown
    if {![file isfile $path]} {
        ragbias::fail "proof sweep: no output $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [regexp -all -inline -line {^driver_proof [^:\n]*: .*$} $text]
    if {[llength $lines] != 1} {
        ragbias::fail "proof sweep: $path holds [llength $lines] lines of driver_proof figures, not one"
    }
    set figures [dict create]
    foreach pair [split [lindex [split [lindex $lines 0] :] 1] ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
            ragbias::fail "proof sweep: $path: cannot read '[string trim $pair]'"
        }
        dict set figures $name $value
    }
    foreach {label key} $shown {
        if {![dict exists $figures $key]} {
            ragbias::fail "proof sweep: $path gives no $key, so the point was not compared with its prediction"
        }
    }
    return $figures
}

# One line a point and the count of points that hold ion, ton and toff within the limit
proc ragbias::sweep::summary {points} {
    variable limit
    variable held
    variable shown
    set lines {}
    set holding 0
    set missed {}
    foreach {name figures} $points {
        set line [format "%-6s" $name]
        foreach {label key} $shown {
            append line [format "  %s %.2f%%" $label [dict get $figures $key]]
        }
        set over [lmap row $held {expr {[dict get $figures ${row}_error_pct] > $limit ? $row : [continue]}}]
        if {[llength $over]} {
            append line "  missed ([join $over {, }])"
            lappend missed $name
        } else {
            append line "  held"
            incr holding
        }
        lappend lines $line
    }
    set count [expr {[llength $points] / 2}]
    lappend lines [format "%d of %d points within %g%% on ion, ton and toff" $holding $count $limit]
    return [list $lines $holding $missed]
}
