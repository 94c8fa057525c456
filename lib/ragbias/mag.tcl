# Magic layout reader

namespace eval ragbias::mag {
    # Paint types that carry each metal, contacts included
    variable carriers {
        locali {locali viali licon pdiodec ndiodec psubdiffcont nsubdiffcont pdcontact ndcontact polycont}
        metal1 {metal1 viali via1}
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3}
        metal4 {metal4 via3 via4}
        metal5 {metal5 via4}
    }
}

# Read a .mag file into layers, labels and ports, in nm
proc ragbias::mag::read {path} {
    if {![file isfile $path]} {
        ragbias::fail "no layout $path"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    if {[lindex $lines 0] ne "magic"} {
        ragbias::fail "$path is not a Magic layout (first line '[lindex $lines 0]')"
    }
    set scale 10.0
    set layers [dict create]
    set labels {}
    set uses {}
    set section ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$words eq ""} {
            continue
        }
        set word [lindex $words 0]

        # Track sections and header
        if {$word eq "<<"} {
            set section [lindex $words 1]
            continue
        }
        switch -- $word {
            magic - tech - timestamp - transform - box - string - parameters {
                continue
            }
            magscale {
                lassign [lrange $words 1 2] multiplier divisor
                if {![string is integer -strict $multiplier] || ![string is integer -strict $divisor] || $divisor == 0} {
                    ragbias::fail "$path line $number: bad magscale"
                }
                set scale [expr {10.0 * $multiplier / $divisor}]
                continue
            }
            use {
                lappend uses [lindex $words 1]
                continue
            }
        }

        # Read paint and labels
        if {$word eq "rect" && [llength $words] == 5} {
            set box {}
            foreach value [lrange $words 1 4] {
                if {![string is integer -strict $value]} {
                    ragbias::fail "$path line $number: cannot read '$line'"
                }
                lappend box [expr {round($value * $scale)}]
            }
            dict lappend layers $section $box
        } elseif {$word in {flabel rlabel} && [llength $words] >= 7} {
            set box {}
            foreach value [lrange $words 2 5] {
                if {![string is integer -strict $value]} {
                    ragbias::fail "$path line $number: cannot read '$line'"
                }
                lappend box [expr {round($value * $scale)}]
            }
            lappend labels [dict create name [lindex $words end] layer [lindex $words 1] box $box port 0]
        } elseif {$word eq "port" && [string is integer -strict [lindex $words 1]] && [llength $labels]} {
            set last [lindex $labels end]
            dict set last port [lindex $words 1]
            lset labels end $last
        } elseif {$section eq "end"} {
            break
        } else {
            ragbias::fail "$path line $number: cannot read '$line'"
        }
    }
    if {$section ne "end"} {
        ragbias::fail "$path ends before its << end >> line"
    }
    return [dict create path $path layers $layers labels $labels uses $uses]
}

# Bounding box of all paint
proc ragbias::mag::bbox {layout} {
    set result {}
    dict for {layer boxes} [dict get $layout layers] {
        foreach box $boxes {
            if {$result eq ""} {
                set result $box
                continue
            }
            lassign $result x1 y1 x2 y2
            lassign $box a1 b1 a2 b2
            set result [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
        }
    }
    if {$result eq ""} {
        ragbias::fail "[dict get $layout path] holds no paint"
    }
    return $result
}

# Ports in index order
proc ragbias::mag::ports {layout} {
    set ports {}
    foreach label [dict get $layout labels] {
        if {[dict get $label port] > 0} {
            lappend ports $label
        }
    }
    return [lsort -integer -command [list apply {{a b} {
        expr {[dict get $a port] - [dict get $b port]}
    }}] $ports]
}

proc ragbias::mag::touch {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    expr {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2}
}

# Boxes connected to a label on its own metal
proc ragbias::mag::net_boxes {layout label} {
    variable carriers
    set layer [dict get $label layer]
    if {![dict exists $carriers $layer]} {
        ragbias::fail "label [dict get $label name] is on $layer, not on a metal"
    }
    set boxes {}
    foreach type [dict get $carriers $layer] {
        if {[dict exists $layout layers $type]} {
            lappend boxes {*}[dict get $layout layers $type]
        }
    }

    # Grow the net from the label
    set net {}
    set front [list [dict get $label box]]
    while {[llength $front]} {
        set next {}
        set rest {}
        foreach box $boxes {
            set reached 0
            foreach seed $front {
                if {[touch $box $seed]} {
                    set reached 1
                    break
                }
            }
            if {$reached} {
                lappend next $box
            } else {
                lappend rest $box
            }
        }
        lappend net {*}$next
        set boxes $rest
        set front $next
    }
    return $net
}

# Run a Magic batch script in a run folder with the kit's set-up; the script must print the marker line
# when it has done its work. Gives the log's path.
proc ragbias::mag::run {command folder name lines marker} {
    if {[auto_execok magic] eq ""} {
        ragbias::fail "$command: magic is not on PATH"
    }
    set magicrc [dict get [ragbias::pdk] magicrc]
    file mkdir $folder
    set handle [open [file join $folder $name.tcl] w]
    puts $handle [join $lines \n]
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $name.tcl < /dev/null > $name.log 2>@1} message]
    cd $here
    set log [file join $folder $name.log]
    set text ""
    if {[file isfile $log]} {
        set handle [open $log]
        set text [::read $handle]
        close $handle
    }
    if {$status || [lsearch -exact [split $text \n] $marker] < 0} {
        ragbias::fail "$command: Magic did not finish [file join $folder $name.tcl], see $log"
    }
    return $log
}

