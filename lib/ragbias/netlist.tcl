# ragbias bench netlists
source [file join $::ragbias::library card.tcl]

namespace eval ragbias::netlist {
    variable kit_diode {^sky130_fd_pr__\w*diode\w*$}
    variable token {\S+?=\{[^\}]*\}|\S+?='[^']*'|\S+}
    variable kit ""
    array set declares {}
}

# Join continuation lines into statements
proc ragbias::netlist::statements {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $result]} {
            set last [lindex $result end]
            dict append last text " $rest"
            dict set last last $number
            lset result end $last
            continue
        }
        lappend result [dict create first $number last $number text $line]
    }
    return $result
}

# Split an instance statement into name, nodes, cell and parameters
proc ragbias::netlist::instance {statement} {
    variable token
    set text [regsub -all {\s*=\s*(?![^\s=]*=)} [dict get $statement text] =]
    set words [regexp -all -inline $token $text]
    set where "line [dict get $statement first]"
    set parameters {}
    set position [llength $words]
    while {$position > 1 && [string first = [lindex $words $position-1]] > 0} {
        incr position -1
    }
    foreach word [lrange $words $position end] {
        if {![regexp {^(\w+)=(.+)$} $word -> name value]} {
            ragbias::fail "$where: cannot read the parameter '$word' of [lindex $words 0]"
        }
        set name [string tolower $name]
        if {[dict exists $parameters $name]} {
            ragbias::fail "$where: [lindex $words 0] sets $name twice"
        }
        dict set parameters $name $value
    }
    if {$position < 3} {
        ragbias::fail "$where: '[string trim [dict get $statement text]]' has no nodes and cell"
    }
    foreach word [lrange $words 0 $position-1] {
        if {[string first = $word] >= 0} {
            ragbias::fail "$where: '[string trim [dict get $statement text]]' has a parameter before its cell"
        }
    }
    return [dict create name [lindex $words 0] nodes [lrange $words 1 $position-2] \
        cell [string tolower [lindex $words $position-1]] parameters $parameters line [dict get $statement first]]
}

# Read the subcircuits of a netlist
proc ragbias::netlist::parse {text} {
    set cells [dict create]
    set current ""
    foreach statement [statements $text] {
        set line [string trim [dict get $statement text]]
        set first [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
        switch -glob -- $first {
            "" - {\**} {
                continue
            }
            .subckt {
                if {$current ne ""} {
                    ragbias::fail "line [dict get $statement first]: .subckt inside $current"
                }
                set words [lmap word [regexp -all -inline {\S+} [regsub -all {\s*=\s*(?![^\s=]*=)} $line =]] {
                    if {[string first = $word] >= 0} continue
                    string tolower $word
                }]
                if {[llength $words] < 2} {
                    ragbias::fail "line [dict get $statement first]: .subckt without a name"
                }
                set current [lindex $words 1]
                if {[dict exists $cells $current]} {
                    ragbias::fail "line [dict get $statement first]: $current is defined twice"
                }
                dict set cells $current [dict create ports [lrange $words 2 end] instances {}]
            }
            .ends {
                if {$current eq ""} {
                    ragbias::fail "line [dict get $statement first]: .ends outside a subcircuit"
                }
                set current ""
            }
            x* {
                if {$current eq ""} {
                    continue
                }
                dict with cells $current {
                    lappend instances [instance $statement]
                }
            }
        }
    }
    if {$current ne ""} {
        ragbias::fail "the subcircuit $current has no .ends"
    }
    return $cells
}

# Read the kit's model cards once
proc ragbias::netlist::kit {} {
    variable kit
    if {$kit eq ""} {
        set kit [ragbias::card::load tt]
    }
    return $kit
}

# Tell whether a kit diode's subcircuit has the parameter rs_int
proc ragbias::netlist::declares_rs {device} {
    variable declares
    if {![info exists declares($device)]} {
        set found [ragbias::card::Device [kit] $device]
        set declares($device) [dict exists [dict get $found parameters] rs_int]
    }
    return $declares($device)
}

# Set rs_int=0 on every kit diode instance whose subcircuit has it
proc ragbias::netlist::zero_rs {text} {
    variable kit_diode
    set lines [split $text \n]
    set count 0
    foreach statement [lreverse [statements $text]] {
        if {![regexp -nocase {^\s*x} [dict get $statement text]]} {
            continue
        }
        set item [instance $statement]
        set device [dict get $item cell]
        if {![regexp $kit_diode $device]} {
            continue
        }
        if {[llength [dict get $item nodes]] != 2} {
            ragbias::fail "line [dict get $item line]: the kit diode [dict get $item name] has [llength [dict get $item nodes]] nodes, not 2"
        }
        if {![declares_rs $device]} {
            continue
        }

        # Rewrite the statement on one line
        set parameters [dict get $item parameters]
        dict set parameters rs_int 0
        set words [concat [list [dict get $item name]] [dict get $item nodes] [list $device]]
        dict for {name value} $parameters {
            lappend words $name=$value
        }
        set lines [lreplace $lines [dict get $statement first]-1 [dict get $statement last]-1 [join $words]]
        incr count
    }
    return [list [join $lines \n] $count]
}

# Kit diode instances that are left without rs_int=0
proc ragbias::netlist::unzeroed {text} {
    variable kit_diode
    set result {}
    dict for {cell body} [parse $text] {
        foreach item [dict get $body instances] {
            if {![regexp $kit_diode [dict get $item cell]]} {
                continue
            }
            set parameters [dict get $item parameters]
            if {![dict exists $parameters rs_int] || ![string is double -strict [dict get $parameters rs_int]] \
                    || [dict get $parameters rs_int] != 0} {
                lappend result "[dict get $item name] ([dict get $item cell]) in $cell, line [dict get $item line]"
            }
        }
    }
    return $result
}

# Full names of the kit diodes under one instance of a cell, with the nets they join there
proc ragbias::netlist::diodes {text top instance} {
    set cells [parse $text]
    set top [string tolower $top]
    if {![dict exists $cells $top]} {
        ragbias::fail "the netlist has no subcircuit $top"
    }
    set nets {}
    foreach port [dict get $cells $top ports] {
        dict set nets $port $port
    }
    return [Walk $cells $top [string tolower $instance] $nets {}]
}

proc ragbias::netlist::Walk {cells cell path nets trail} {
    variable kit_diode
    if {$cell in $trail} {
        ragbias::fail "the subcircuit $cell holds itself"
    }
    lappend trail $cell
    set found {}
    foreach item [dict get $cells $cell instances] {
        set name [string tolower [dict get $item name]]
        set mapped {}
        foreach node [dict get $item nodes] {
            set node [string tolower $node]
            if {$node in {0 gnd}} {
                lappend mapped 0
            } elseif {[dict exists $nets $node]} {
                lappend mapped [dict get $nets $node]
            } else {
                lappend mapped $path.$node
            }
        }
        set child [dict get $item cell]
        if {[regexp $kit_diode $child]} {
            lappend found [dict create path $path.$name device $child anode [lindex $mapped 0] cathode [lindex $mapped 1]]
        } elseif {[dict exists $cells $child]} {
            set ports [dict get $cells $child ports]
            if {[llength $ports] != [llength $mapped]} {
                ragbias::fail "line [dict get $item line]: $name has [llength $mapped] nodes but $child has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports node $mapped {
                dict set inner $port $node
            }
            lappend found {*}[Walk $cells $child $path.$name $inner $trail]
        }
    }
    return $found
}

# Current vectors of the kit diodes between two nets of a cell
proc ragbias::netlist::probes {text top instance anode cathode} {
    set result {}
    foreach diode [diodes $text $top $instance] {
        if {[dict get $diode anode] ne $anode || [dict get $diode cathode] ne $cathode} {
            continue
        }
        set elements [dict get [ragbias::card::Device [kit] [dict get $diode device]] diodes]
        if {[llength $elements] != 1} {
            ragbias::fail "[dict get $diode path]: [dict get $diode device] holds [llength $elements] diode elements, so its current has no single probe"
        }
        lappend result "@d.[dict get $diode path].[dict get [lindex $elements 0] name]\[id\]"
    }
    return $result
}

# Append a cell's schematic to a netlist that does not define it, as a flat extraction
# of the block leaves out the cells that the benches place around it
proc ragbias::netlist::with_cell {text cell path} {
    if {[regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s" $text]} {
        return $text
    }
    if {![file isfile $path]} {
        ragbias::fail "no schematic $path for the bench's $cell"
    }
    set handle [open $path]
    set schematic [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s" $schematic]} {
        ragbias::fail "$path does not define $cell"
    }
    return "$text\n$schematic"
}
