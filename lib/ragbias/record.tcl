# ragbias settings and records
package require json::write
json::write indented 1

namespace eval ragbias::record {
    variable file ragbias.settings
    variable defaults {
        records build/records
        corner tt
        device ""
        leaf diode_unit
    }
}

# Read the project's settings over the defaults
proc ragbias::record::settings {} {
    variable file
    variable defaults
    set result $defaults
    if {![file exists $file]} {
        return $result
    }
    set handle [open $file]
    set lines [split [::read $handle] \n]
    close $handle
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            ragbias::fail "$file line $number: write a setting as 'name value', not '$line'"
        }
        lassign $words name value
        if {![dict exists $defaults $name]} {
            ragbias::fail "$file line $number: unknown setting $name (known: [join [dict keys $defaults] {, }])"
        }
        dict set result $name $value
    }
    return $result
}

# Record name of a device, unit and corner
proc ragbias::record::name {device unit corner} {
    return $device-$unit-$corner
}

# Write JSON text through a temporary name
proc ragbias::record::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts $handle $text
    close $handle
    return $path.tmp
}

# Encode numbers and strings for JSON
proc ragbias::record::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        ragbias::fail "cannot record '$value' as a number"
    }
    return [format %.10g $value]
}

proc ragbias::record::numbers {values} {
    return [json::write array {*}[lmap value $values {number $value}]]
}

proc ragbias::record::text {value} {
    return [json::write string $value]
}

# Encode name and value pairs for json::write object
proc ragbias::record::figures {pairs} {
    return [concat {*}[lmap {name value} $pairs {list $name [number $value]}]]
}

proc ragbias::record::words {pairs} {
    return [concat {*}[lmap {name value} $pairs {list $name [text $value]}]]
}

# Read a record
proc ragbias::record::load {path} {
    if {![file isfile $path]} {
        ragbias::fail "no record $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    package require json
    if {[catch {json::json2dict $text} object]} {
        ragbias::fail "$path is not a JSON record"
    }
    return $object
}

# Stop unless a record holds every key
proc ragbias::record::require {record path keys {command ""}} {
    set prefix [expr {$command eq "" ? "" : "$command: "}]
    foreach key $keys {
        if {![dict exists $record $key]} {
            ragbias::fail "$prefix$path has no $key"
        }
    }
}

# Unit records that match a unit, corner and, if given, a device
proc ragbias::record::find {folder unit corner device} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *-$unit-$corner.json]] {
        set record [load $path]
        require $record $path {kind device unit corner}
        if {[dict get $record kind] ne "unit" || [dict get $record unit] ne $unit || [dict get $record corner] ne $corner} {
            continue
        }
        if {$device ne "" && [dict get $record device] ne $device} {
            continue
        }
        lappend found $path
    }
    return $found
}
