# ragbias antenna check
namespace eval ragbias::antenna {}

# Read the laid-out cells and the Magic search path of sign-off configurations
proc ragbias::antenna::cells {paths} {
    set cells [dict create]
    set folders {}
    foreach path $paths {
        if {![file isfile $path]} {
            ragbias::fail "antenna: no configuration $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set section ""
        set entry {}
        set number 0
        foreach line [concat [split $text \n] {{[end]}}] {
            incr number
            set line [string trim [regsub {#.*$} $line {}]]
            if {$line eq ""} {
                continue
            }
            if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> next]} {
                if {$section eq "cell"} {
                    if {![dict exists $entry name]} {
                        ragbias::fail "antenna: $path has a \[\[cell\]\] without a name at line $start"
                    }
                    set name [dict get $entry name]
                    if {[dict exists $entry layout]} {
                        set layout [dict get $entry layout]
                        if {[file extension $layout] ne ".mag"} {
                            ragbias::fail "antenna: $path lays $name out in $layout, which is not a Magic cell"
                        }
                        if {[dict exists $cells $name] && [dict get $cells $name] ne $layout} {
                            ragbias::fail "antenna: $name is laid out in both [dict get $cells $name] and $layout"
                        }
                        dict set cells $name $layout
                    }
                }
                set section $next
                set start $number
                set entry {}
                continue
            }
            if {$section eq "library" && [regexp {^mag_path\s*=\s*\[(.*)\]$} $line -> list]} {
                foreach {-> folder} [regexp -all -inline {"([^"]*)"} $list] {
                    if {$folder ni $folders} {
                        lappend folders $folder
                    }
                }
            } elseif {$section eq "cell" && [regexp {^(name|layout)\s*=\s*(.*)$} $line -> key value]} {
                if {![regexp {^"([^"]+)"$} $value -> value]} {
                    ragbias::fail "antenna: $path line $number: cannot read the $key $value"
                }
                dict set entry $key $value
            }
        }
    }
    if {![dict size $cells]} {
        ragbias::fail "antenna: [join $paths {, }] lay no cell out"
    }
    return [list $cells $folders]
}

# Magic script that extracts a cell into its run folder and checks its antennas
proc ragbias::antenna::script {cell layout folders} {
    set search [lmap folder $folders {file normalize $folder}]
    return [join [list \
        "path search \[concat [list $search] \[path search\]\]" \
        "load [list [file rootname [file normalize $layout]]]" \
        "select top cell" \
        "puts \"antenna: loaded [list $cell] box \[box values\] scale \[cif scale out\]\"" \
        "extract path \[pwd\]" \
        "extract all" \
        "antennacheck debug" \
        "antennacheck" \
        "quit -noprompt"] \n]
}

# Read one cell's antennacheck log into its violations, in um
proc ragbias::antenna::report {cell text} {
    if {[regexp -line {^Cell (\S+) couldn't be read} $text -> missing]} {
        ragbias::fail "antenna: $cell: Magic could not read $missing"
    }
    if {![regexp -line "^antenna: loaded [list $cell] box (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) scale (\\S+)\$" $text -> x1 y1 x2 y2 scale]} {
        ragbias::fail "antenna: $cell: Magic did not load the cell"
    }
    set scale [ragbias::number antenna "the scale of $cell" $scale]
    if {$scale <= 0 || $x2 - $x1 <= 1 || $y2 - $y1 <= 1} {
        ragbias::fail "antenna: $cell: Magic loaded an empty cell"
    }
    set lines [split $text \n]
    set start [lsearch -exact $lines "Running antenna checks."]
    set finish [lsearch -exact $lines "antennacheck finished."]
    if {$start < 0 || $finish < $start} {
        ragbias::fail "antenna: $cell: antennacheck did not run to its end"
    }

    # Read each violation from its five lines
    set violations {}
    set patterns {
        {^Cell: (\S+)$}
        {^Antenna violation detected at plane (\S+( contact)?)$}
        {^Effective antenna ratio (\S+) > limit (\S+)$}
        {^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$}
        {^Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$}
    }
    set body [lrange $lines $start+1 $finish-1]
    for {set index 0} {$index < [llength $body]} {incr index} {
        set line [string trim [lindex $body $index]]
        if {[regexp {^\d+ gates analyzed\.$} $line]} {
            continue
        }
        if {![regexp [lindex $patterns 0] $line -> use]} {
            ragbias::fail "antenna: $cell: cannot read the line '$line'"
        }
        set parts {}
        foreach pattern [lrange $patterns 1 end] {
            incr index
            set line [string trim [lindex $body $index]]
            set match [regexp -inline $pattern $line]
            if {![llength $match]} {
                ragbias::fail "antenna: $cell: cannot read the line '$line' of the violation in $use"
            }
            lappend parts $match
        }
        lassign $parts plane ratio gate
        set ratio_value [ragbias::number antenna "the ratio of a gate in $use of $cell" [lindex $ratio 1]]
        set limit_value [ragbias::number antenna "the limit of a gate in $use of $cell" [lindex $ratio 2]]
        if {$ratio_value <= $limit_value} {
            ragbias::fail "antenna: $cell: a violation in $use gives the ratio [lindex $ratio 1], not above its limit [lindex $ratio 2]"
        }
        lappend violations [dict create cell $cell use $use layer [lindex $plane 1] \
            ratio $ratio_value limit $limit_value \
            gate [lmap value [lrange $gate 1 4] {expr {$value * $scale}}]]
    }
    return $violations
}

# One line of a violation
proc ragbias::antenna::line {violation} {
    dict with violation {}
    lassign $gate x1 y1 x2 y2
    return [format "%s: %s ratio %.1f over its limit %.0f at the gate (%.3f, %.3f) to (%.3f, %.3f) um in %s" \
        $cell $layer $ratio $limit $x1 $y1 $x2 $y2 $use]
}

# Summary of every cell's violations, the worst ratio first
proc ragbias::antenna::summary {count violations} {
    if {![llength $violations]} {
        return "$count cells checked, no gate over its antenna limit"
    }
    set worst [lindex [lsort -decreasing -command ragbias::antenna::by_excess $violations] 0]
    set cells [lsort -unique [lmap violation $violations {dict get $violation cell}]]
    return [format "%d cells checked, %d gates over their antenna limit in %s, the worst %.1f against %.0f on %s of %s" \
        $count [llength $violations] [join $cells {, }] [dict get $worst ratio] [dict get $worst limit] \
        [dict get $worst layer] [dict get $worst cell]]
}

# Order two violations by how far each passes its limit
proc ragbias::antenna::by_excess {first second} {
    set a [expr {[dict get $first ratio] / [dict get $first limit]}]
    set b [expr {[dict get $second ratio] / [dict get $second limit]}]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}
