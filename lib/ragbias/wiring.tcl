# Wiring resistance from sheet and contact resistances

namespace eval ragbias::wiring {}

# Check that every value is a number, and a positive one where asked
proc ragbias::wiring::numbers {what values {positive 1}} {
    foreach value $values {
        if {![string is double -strict $value] || ($positive && $value <= 0) || $value < 0} {
            error "wiring: $what needs numbers above zero, not '$value'"
        }
    }
}

# Resistance of a strip of metal, ohm
proc ragbias::wiring::strip {sheet length width} {
    numbers "a strip" [list $sheet $width]
    numbers "a strip" [list $length] 0
    return [expr {double($sheet) * $length / $width}]
}

# Resistance of a strip that collects a current spread evenly along it and delivers it at one end
proc ragbias::wiring::collector {sheet length width} {
    return [expr {[strip $sheet $length $width] / 3.0}]
}

# Cuts that Magic's GDS output puts along one side of a contact area, from its squares-grid border, size and spacing
proc ragbias::wiring::cuts {border size spacing length} {
    numbers "a cut grid" [list $size $spacing $length]
    numbers "a cut grid" [list $border] 0
    set count [expr {int(floor(($length - 2 * $border + $spacing) / ($size + $spacing) + 1e-9))}]
    if {$count < 1} {
        error "wiring: a contact of $length um holds no cut of $size um"
    }
    return $count
}

# Resistance from the feed point of a spine to branches tapped along it, each tap a pair of
# distance from the feed point and branch resistance, worked up from the farthest tap
proc ragbias::wiring::ladder {sheet width taps} {
    if {[llength $taps] == 0 || [llength $taps] % 2} {
        error "wiring: a ladder needs pairs of distance and branch resistance, not '$taps'"
    }
    set pairs {}
    foreach {distance branch} $taps {
        numbers "a ladder tap" [list $distance] 0
        numbers "a ladder branch" [list $branch]
        lappend pairs [list $distance $branch]
    }
    set equivalent ""
    foreach pair [lsort -real -decreasing -index 0 $pairs] {
        lassign $pair distance branch
        if {$equivalent eq ""} {
            set equivalent $branch
        } else {
            set series [expr {$equivalent + [strip $sheet [expr {$last - $distance}] $width]}]
            set equivalent [expr {$series * $branch / ($series + $branch)}]
        }
        set last $distance
    }
    return [expr {$equivalent + [strip $sheet $last $width]}]
}

# Read a Magic tech file
proc ragbias::wiring::tech_text {tech_file} {
    if {![file isfile $tech_file]} {
        error "wiring: no tech file $tech_file"
    }
    set handle [open $tech_file]
    set text [read $handle]
    close $handle
    return $text
}

# Read a sheet or contact resistance of the ngspice extraction style from a Magic tech file, ohm
proc ragbias::wiring::tech_value {tech_file kind type} {
    set text [tech_text $tech_file]
    set start [string first "style ngspice" $text]
    set pattern [format {(?n)^\s*%s\s+%s\s+(\d+)} $kind [string map {( \\( ) \\) * \\* , \\,} $type]]
    if {$start < 0 || ![regexp -start $start $pattern $text -> milliohm]} {
        error "wiring: no $kind $type in the ngspice style of $tech_file"
    }
    return [expr {$milliohm / 1000.0}]
}

# Read the squares-grid of a contact's GDS layer from a Magic tech file, um
proc ragbias::wiring::tech_grid {tech_file layer} {
    set text [tech_text $tech_file]
    if {![regexp "(?n)^\\s*layer\\s+$layer\\s.*\\n(?:.*\\n)?\\s*squares-grid\\s+(\\d+)\\s+(\\d+)\\s+(\\d+)" $text -> border size spacing]} {
        error "wiring: no squares-grid for $layer in $tech_file"
    }
    return [list [expr {$border / 1000.0}] [expr {$size / 1000.0}] [expr {$spacing / 1000.0}]]
}
