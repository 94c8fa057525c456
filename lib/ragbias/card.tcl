# Model-card reader

namespace eval ragbias::card {
    variable serial 0
    variable values
    variable devices
    variable holders
    array set values {}
    array set devices {}

    # ngspice constants
    variable charge 1.6021766208e-19
    variable boltzmann 1.38064852e-23
    variable kelvin 273.15
    variable nominal 27.0

    variable functions {
        exp exp log log ln log log10 log10 sqrt sqrt abs abs min min max max
        pow pow pwr pwr sin sin cos cos tan tan atan atan
        sinh sinh cosh cosh tanh tanh floor floor ceil ceil int truncate sgn sign
        gauss nominal agauss nominal unif nominal aunif nominal
    }
    variable operators {
        ** " ** " <= " <= " >= " >= " == " == " != " != " && " && " || " || "
        + " + " - " - " * " * " / " / " ^ " ^ " ( " ( " ) " ) " \{ " \{ " \} " \} "
        ' " ' " \" " \" " , " , " < " < " > " > " ! " ! " ? " ? " : " : "
        \t " " \n " " \r " "
    }
    variable suffixes {meg 6 mil -6 t 12 g 9 k 3 m -3 u -6 n -9 p -12 f -15}

    # Diode card names and ngspice defaults
    variable card {
        is    {{js is} {}}
        jsw   {{jsw} 0.0}
        n     {{n} 1.0}
        ns    {{ns} 1.0}
        cj    {{cj cjo cj0} {}}
        cjsw  {{cjsw cjp} 0.0}
        mj    {{mj m} 0.5}
        mjsw  {{mjsw} 0.33}
        vj    {{pb vj} 1.0}
        vjsw  {{php} 1.0}
        eg    {{eg} 1.11}
        xti   {{xti} 3.0}
        cta   {{cta} 0.0}
        ctp   {{ctp} 0.0}
        tpb   {{tpb} 0.0}
        tphp  {{tphp} 0.0}
        tm1   {{tm1} 0.0}
        tm2   {{tm2} 0.0}
        rs    {{rs} 0.0}
        trs1  {{trs trs1} 0.0}
        trs2  {{trs2} 0.0}
        tref  {{tref tnom} 27.0}
        tlev  {{tlev} 0}
        tlevc {{tlevc} 0}
        level {{level} 1}
    }

    # Access-network figures and the kit's models for them
    variable figures {
        nwell   rnwell
        pwell   sky130_fd_pr__res_iso_pw
        pdiff   rpdiff
        ndiff   rndiff
        li      sky130_fd_pr__res_generic_l1
        met1    sky130_fd_pr__res_generic_m1
        met2    sky130_fd_pr__res_generic_m2
        met3    sky130_fd_pr__res_generic_m3
        licon_p mrcp
        licon_n mrcn
        mcon    mrcl1
        via1    mrcvia
        via2    mrcvia2
    }
}

namespace eval ragbias::card::tcl::mathfunc {}

# Statistical functions at their nominal
proc ragbias::card::tcl::mathfunc::nominal {value args} {
    return [expr {double($value)}]
}

proc ragbias::card::tcl::mathfunc::truncate {value} {
    return [expr {double(int($value))}]
}

proc ragbias::card::tcl::mathfunc::sign {value} {
    return [expr {$value > 0 ? 1.0 : ($value < 0 ? -1.0 : 0.0)}]
}

proc ragbias::card::tcl::mathfunc::pwr {base exponent} {
    set magnitude [expr {pow(abs($base), $exponent)}]
    return [expr {$base < 0 ? -$magnitude : $magnitude}]
}

# Find the kit's ngspice library
proc ragbias::card::Library {} {
    lassign [ragbias::kit] kit root
    return [file join $root libs.tech combined sky130.lib.spice]
}

proc ragbias::card::Slurp {path} {
    set handle [open $path]
    fconfigure $handle -translation binary
    set text [read $handle]
    close $handle
    return $text
}

# Join continuation lines into statements
proc ragbias::card::Statements {text file {first 1}} {
    set statements {}
    set statement {}
    set number [expr {$first - 1}]
    foreach line [split $text \n] {
        incr number
        set original [string trim $line]
        if {$original eq "" || [string index $original 0] eq "*"} {
            continue
        }
        set content $original
        if {[string first ";" $content] >= 0 || [string first "\$" $content] >= 0} {
            regsub {;.*|(^|\s)\$.*} $content "" content
            set content [string trim $content]
            if {$content eq ""} {
                continue
            }
        }
        if {[string index $content 0] eq "+"} {
            if {$statement eq ""} {
                ragbias::fail "$file line $number: cannot read '$original'"
            }
            set offset [expr {[string length [dict get $statement text]] + 1}]
            dict append statement text " [string range $content 1 end]"
            dict lappend statement pieces [list $offset $number $original]
            continue
        }
        if {$statement ne ""} {
            lappend statements $statement
        }
        set statement [dict create line $number text $content pieces [list [list 0 $number $original]]]
    }
    if {$statement ne ""} {
        lappend statements $statement
    }
    return $statements
}

proc ragbias::card::Keyword {statement} {
    return [string tolower [lindex [regexp -inline {\S+} [dict get $statement text]] 0]]
}

# Report the physical line holding an offset
proc ragbias::card::Garbled {file statement offset} {
    set found [lindex [dict get $statement pieces] 0]
    foreach piece [dict get $statement pieces] {
        if {[lindex $piece 0] <= $offset} {
            set found $piece
        }
    }
    lassign $found start number original
    ragbias::fail "$file line $number: cannot read '$original'"
}

# Split a statement into its head and name = value pairs
proc ragbias::card::Assignments {text} {
    set depth 0
    set quote ""
    set open -1
    set nested {}
    foreach mark [regexp -all -inline -indices {[(){}'"]} $text] {
        set index [lindex $mark 0]
        set character [string index $text $index]
        if {$quote ne ""} {
            if {$character eq $quote} {
                set quote ""
                lappend nested [list $open $index]
            }
        } elseif {$character in {' \"}} {
            if {$depth == 0} {
                set open $index
                set quote $character
            }
        } elseif {$character in {( \{}} {
            if {$depth == 0} {
                set open $index
            }
            incr depth
        } else {
            if {[incr depth -1] < 0} {
                return [dict create bad $index]
            }
            if {$depth == 0} {
                lappend nested [list $open $index]
            }
        }
    }
    if {$depth != 0 || $quote ne ""} {
        return [dict create bad $open]
    }

    # Take names at the outer level only
    set starts {}
    set range 0
    foreach {match name} [regexp -all -inline -indices {([A-Za-z_]\w*)\s*=(?!=)} $text] {
        set start [lindex $match 0]
        while {$range < [llength $nested] && [lindex $nested $range 1] < $start} {
            incr range
        }
        if {$range < [llength $nested] && [lindex $nested $range 0] < $start} {
            continue
        }
        if {$start == 0 || ![regexp {[\w.]} [string index $text $start-1]]} {
            lappend starts [list $start [lindex $match 1] [string range $text {*}$name]]
        }
    }
    set head [string trim $text]
    if {$starts ne ""} {
        set head [string trim [string range $text 0 [lindex $starts 0 0]-1]]
    }
    set pairs {}
    foreach current $starts following [lrange $starts 1 end] {
        lassign $current start equals name
        set end [expr {$following eq "" ? [string length $text] : [lindex $following 0]}]
        lappend pairs [string tolower $name] [string trim [string range $text $equals+1 $end-1]] $start
    }
    return [dict create bad "" head $head pairs $pairs]
}

# Turn a SPICE expression into a Tcl one
proc ragbias::card::Compile {text} {
    variable functions
    variable operators

    # Space out the operators, keeping exponent signs inside their numbers
    if {[string match {*[eE][-+]*} $text]} {
        regsub -all {(^|[^\w.])([\d.]+[eE])-} $text "\\1\\2\x01" text
        regsub -all {(^|[^\w.])([\d.]+[eE])\+} $text "\\1\\2\x02" text
    }
    set spaced [string map {\x01 - \x02 +} [string map $operators $text]]
    set tokens [lsearch -all -inline -not -exact [split $spaced " "] ""]
    set result ""
    set names {}
    set quote ""
    foreach token $tokens next [lrange $tokens 1 end] {
        if {[string first [string index $token 0] 0123456789.] >= 0} {
            append result [Number $token]
        } elseif {[string is wordchar $token]} {
            set name [string tolower $token]
            if {$next eq "("} {
                if {![dict exists $functions $name]} {
                    return -code error "unknown function $token"
                }
                append result [dict get $functions $name]
            } else {
                append result "\$v($name)"
                if {$name ni $names} {
                    lappend names $name
                }
            }
        } elseif {$token in {' \"}} {
            if {$quote eq $token} {
                append result ")"
                set quote ""
            } elseif {$quote eq ""} {
                append result "("
                set quote $token
            } else {
                return -code error "mixed quotes"
            }
        } elseif {$token in {( \{}} {
            append result "("
        } elseif {$token in {) \}}} {
            append result ")"
        } elseif {$token in {** ^}} {
            append result "**"
        } elseif {$token in {+ - * / , < > <= >= == != && || ! ? :}} {
            append result " $token "
        } else {
            return -code error "stray '$token'"
        }
    }

    # Check the syntax without evaluating
    if {[catch {expr "0 && ($result)"}]} {
        return -code error "bad syntax"
    }
    return [list $result $names]
}

# Read a SPICE number with its scale suffix
proc ragbias::card::Number {token} {
    variable suffixes

    # Keep plain numbers as written, as reals so that Tcl never divides integers
    if {[regexp {^[\d.]+(?:[eE][-+]?\d+)?$} $token] && [string is double -strict $token]} {
        if {[regexp {^\d+$} $token]} {
            return $token.0
        }
        return $token
    }

    # Scale by the suffix, which is rare enough for a slower match
    if {![regexp {^(\d+\.?\d*|\.\d+)(?:[eE]([-+]?\d+))?(\w*)$} $token -> mantissa exponent suffix] || $suffix eq ""} {
        return -code error "bad number $token"
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    set factor 1.0
    set scale ""
    foreach {name power} $suffixes {
        if {[string match -nocase $name* $suffix]} {
            set scale $power
            if {$name eq "mil"} {
                set factor 25.4
            }
            break
        }
    }
    if {$scale eq "" || ![string is alpha $suffix]} {
        return -code error "bad number $token"
    }
    incr exponent $scale
    set value [expr {$factor * double("${mantissa}e$exponent")}]
    set text [format %.17g $value]
    if {![regexp {[.eEn]} $text]} {
        append text .0
    }
    return $text
}

# Compile a value read from a file
proc ragbias::card::Record {file statement offset text} {
    if {[catch {Compile $text} compiled]} {
        Garbled $file $statement $offset
    }
    lassign $compiled expression names
    set line [dict get $statement line]
    foreach piece [dict get $statement pieces] {
        if {[lindex $piece 0] <= $offset} {
            set line [lindex $piece 1]
        }
    }
    return [dict create file $file line $line text $text expression $expression names $names]
}

# Parse a statement's pairs into records
proc ragbias::card::Pairs {file statement} {
    set parsed [Assignments [dict get $statement text]]
    if {[dict get $parsed bad] ne ""} {
        Garbled $file $statement [dict get $parsed bad]
    }
    set records {}
    foreach {name text offset} [dict get $parsed pairs] {
        if {$text eq ""} {
            Garbled $file $statement $offset
        }
        lappend records $name [Record $file $statement $offset $text]
    }
    return [list [dict get $parsed head] $records]
}

# Evaluate a compiled record
proc ragbias::card::Calculate {kit record locals trail} {
    set bindings {}
    set where ""
    if {[dict exists $record file]} {
        set where "[dict get $record file] line [dict get $record line]: "
    }
    foreach name [dict get $record names] {
        if {[dict exists $locals $name]} {
            lappend bindings $name [dict get $locals $name]
        } elseif {[dict exists $kit parameters $name]} {
            lappend bindings $name [Resolve $kit $name $trail]
        } else {
            ragbias::fail "${where}parameter $name is not defined in the [dict get $kit corner] section"
        }
    }
    if {[catch {Compute [dict get $record expression] $bindings} result]} {
        ragbias::fail "${where}cannot evaluate '[dict get $record text]' ($result)"
    }
    return $result
}

proc ragbias::card::Compute {expression bindings} {
    array set v $bindings
    set result [expr {double([expr $expression])}]
    if {$result in {Inf -Inf}} {
        error "not a finite number"
    }
    return $result
}

# Evaluate a global parameter once
proc ragbias::card::Resolve {kit name trail} {
    variable values
    set key [dict get $kit serial],$name
    if {[info exists values($key)]} {
        return $values($key)
    }
    set record [dict get $kit parameters $name]
    set index [lsearch -exact $trail $name]
    if {$index >= 0} {
        set loop [linsert [lrange $trail $index end] end $name]
        ragbias::fail "[dict get $record file] line [dict get $record line]: parameter loop [join $loop { -> }]"
    }
    set values($key) [Calculate $kit $record {} [linsert $trail end $name]]
    return $values($key)
}

# Read the top level of an included file
proc ragbias::card::ReadTop {handle relative} {
    upvar 1 $handle kit
    set text [Slurp [file join [dict get $kit folder] $relative]]
    set depth 0
    foreach statement [Statements $text $relative] {
        set keyword [Keyword $statement]
        if {$keyword eq ".subckt"} {
            incr depth
            continue
        }
        if {$keyword eq ".ends"} {
            if {[incr depth -1] < 0} {
                Garbled $relative $statement 0
            }
            continue
        }
        if {$depth > 0} {
            continue
        }
        switch -- $keyword {
            .param {
                Define kit $relative $statement
            }
            .model {
                Model kit $relative $statement
            }
            .option - .options - .include - .end {}
            default {
                Garbled $relative $statement 0
            }
        }
    }
}

# Define global parameters
proc ragbias::card::Define {handle file statement} {
    upvar 1 $handle kit
    lassign [Pairs $file $statement] head records
    if {[string tolower $head] ne ".param"} {
        Garbled $file $statement 0
    }

    # Let a later definition replace an earlier one, as ngspice does for top-level parameters
    foreach {name record} $records {
        dict set kit parameters $name $record
    }
}

# Keep a top-level model
proc ragbias::card::Model {handle file statement} {
    upvar 1 $handle kit
    set text [dict get $statement text]
    if {[regexp -indices {^\.model\s+\S+\s+\w+\s*(\()} $text -> open] && [string index $text end] eq ")"} {
        set text [string replace $text {*}$open " "]
        dict set statement text [string replace $text end end " "]
    }
    lassign [Pairs $file $statement] head records
    set words [regexp -all -inline {\S+} $head]
    if {[llength $words] != 3} {
        Garbled $file $statement 0
    }
    set name [string tolower [lindex $words 1]]
    dict set kit models $name [dict create file $file line [dict get $statement line] type [string tolower [lindex $words 2]] parameters $records]
}

# Read one corner of the kit's library
proc ragbias::card::load {corner {library ""}} {
    variable serial
    if {$library eq ""} {
        set library [Library]
    }
    if {![file isfile $library]} {
        ragbias::fail "no ngspice library at $library"
    }
    set library [file normalize $library]
    set folder [file dirname $library]
    set name [file tail $library]
    set corner [string tolower $corner]

    # Find the sections
    set sections [dict create]
    set current ""
    foreach statement [Statements [Slurp $library] $name] {
        set words [regexp -all -inline {\S+} [dict get $statement text]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".lib" && [llength $words] == 2 && $current eq ""} {
            set current [string tolower [lindex $words 1]]
            dict set sections $current {}
        } elseif {$keyword eq ".endl" && $current ne ""} {
            set current ""
        } elseif {$current ne ""} {
            dict lappend sections $current $statement
        }
    }
    if {![dict exists $sections $corner]} {
        ragbias::fail "unknown corner $corner (the kit's library has [join [dict keys $sections] {, }])"
    }

    # Read the section in order
    set kit [dict create corner $corner library $library folder $folder serial [incr serial] \
        parameters {} models {} section {}]
    foreach statement [dict get $sections $corner] {
        switch -- [Keyword $statement] {
            .param {
                Define kit $name $statement
                dict lappend kit section [dict create role param lines [lmap piece [dict get $statement pieces] {lindex $piece 2}]]
            }
            .include {
                Include kit $name $statement
            }
            default {
                Garbled $name $statement 0
            }
        }
    }
    return $kit
}

# Follow one include of the section
proc ragbias::card::Include {handle file statement} {
    upvar 1 $handle kit
    set words [regexp -all -inline {\S+} [dict get $statement text]]
    if {[llength $words] != 2} {
        Garbled $file $statement 0
    }
    set relative [string trim [lindex $words 1] {"'}]
    set path [file normalize [file join [dict get $kit folder] $relative]]
    if {![file isfile $path]} {
        ragbias::fail "$file line [dict get $statement line]: the included file $relative is missing"
    }
    set folder [file tail [file dirname $relative]]
    set tail [file tail $relative]
    set role other
    if {$folder eq "continuous"} {
        if {[string match parameters_* $tail]} {
            set role parameters
        } elseif {$tail eq "models_global.spice"} {
            set role global
        } elseif {$tail eq "models_resistors.spice"} {
            set role resistors
        } else {
            set role models
        }
    } elseif {$folder eq "rescap" && ![string match *__lin.spice $tail]} {
        set role rescap
    }
    dict lappend kit section [dict create role $role relative $relative path $path]
    if {$role in {parameters global resistors rescap}} {
        ReadTop kit $relative
    }
}

# Value of a global parameter
proc ragbias::card::value {kit name} {
    set name [string tolower $name]
    if {![dict exists $kit parameters $name]} {
        ragbias::fail "parameter $name is not defined in the [dict get $kit corner] section"
    }
    return [Resolve $kit $name {}]
}

# Value of an expression, with optional local names
proc ragbias::card::evaluate {kit expression {locals {}}} {
    if {[catch {Compile $expression} compiled]} {
        ragbias::fail "cannot read expression '$expression' ($compiled)"
    }
    set bound {}
    foreach {name number} $locals {
        if {![string is double -strict $number]} {
            ragbias::fail "local $name must be a number, not '$number'"
        }
        dict set bound [string tolower $name] [expr {double($number)}]
    }
    lassign $compiled text names
    return [Calculate $kit [dict create text $expression expression $text names $names] $bound {}]
}

# Offset of the line that opens a subcircuit, or -1
proc ragbias::card::SubcktStart {text name} {

    # Look for the name first, since a regexp anchored at every line is slow on the FET models
    foreach hit [regexp -all -inline -indices -- "$name\\s" $text] {
        set begin [expr {[string last \n $text [lindex $hit 0]] + 1}]
        set line [string range $text $begin [lindex $hit 1]]
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s$" $line]} {
            return $begin
        }
    }
    return -1
}

# Text of a subcircuit in one file and the number of its first line, or nothing
proc ragbias::card::SubcktText {path label name} {
    set text [Slurp $path]
    set start [SubcktStart $text $name]
    if {$start < 0} {
        return ""
    }
    set first [expr {[regexp -all {\n} [string range $text 0 $start]] + 1}]
    if {![regexp -nocase -indices -start $start {\n[ \t]*\.ends\M[^\n]*} $text end]} {
        ragbias::fail "$label line $first: the subcircuit $name has no .ends"
    }
    return [list $first [string range $text $start [lindex $end 1]]]
}

# Find a subcircuit in one file
proc ragbias::card::FindSubckt {kit relative name} {
    set found [SubcktText [file join [dict get $kit folder] $relative] $relative $name]
    if {$found eq ""} {
        return ""
    }
    return [Subckt $relative {*}$found]
}

# Parse a subcircuit's parameters, elements and models
proc ragbias::card::Subckt {relative first text} {
    set statements [Statements $text $relative $first]
    set header [lindex $statements 0]
    lassign [Pairs $relative $header] head defaults
    set result [dict create file $relative line $first defaults $defaults parameters {} diodes {} others {} models {}]
    foreach statement [lrange $statements 1 end] {
        set keyword [Keyword $statement]
        switch -glob -- $keyword {
            .ends {
                break
            }
            .param {
                lassign [Pairs $relative $statement] head records
                if {[string tolower $head] ne ".param"} {
                    Garbled $relative $statement 0
                }
                dict set result parameters [concat [dict get $result parameters] $records]
            }
            .model {
                set kit [dict create models {}]
                Model kit $relative $statement
                dict set result models [dict merge [dict get $result models] [dict get $kit models]]
            }
            d* {
                lassign [Pairs $relative $statement] head records
                set words [regexp -all -inline {\S+} $head]
                if {[llength $words] == 5} {
                    lappend records area [Record $relative $statement [string last [lindex $words 4] $head] [lindex $words 4]]
                } elseif {[llength $words] != 4} {
                    Garbled $relative $statement 0
                }
                dict lappend result diodes [dict create line [dict get $statement line] name [string tolower [lindex $words 0]] model [string tolower [lindex $words 3]] settings $records]
            }
            .* {
                Garbled $relative $statement 0
            }
            default {
                dict lappend result others [dict get $statement line]
            }
        }
    }
    return $result
}

# Model files that can hold a device, the smaller first, so the FET models are read only for a device kept there
proc ragbias::card::Candidates {kit} {
    set candidates {}
    foreach include [dict get $kit section] {
        if {[dict get $include role] in {models resistors global}} {
            lappend candidates [list [file size [dict get $include path]] [dict get $include relative]]
        }
    }
    return [lmap candidate [lsort -integer -index 0 $candidates] {lindex $candidate 1}]
}

# Model file that holds a device's subcircuit, found without parsing it
proc ragbias::card::Holder {kit device} {
    variable holders
    set key [dict get $kit serial],$device
    if {[info exists holders($key)]} {
        return $holders($key)
    }
    set found ""
    if {[regexp {^[A-Za-z0-9_]+$} $device]} {
        foreach relative [Candidates $kit] {
            if {[SubcktStart [Slurp [file join [dict get $kit folder] $relative]] $device] >= 0} {
                set found $relative
                break
            }
        }
    }
    if {$found eq ""} {
        ragbias::fail "unknown device $device (no such diode subcircuit in the [dict get $kit corner] section of the kit's library)"
    }
    set holders($key) $found
    return $found
}

# Find and parse a device's subcircuit once
proc ragbias::card::Device {kit device} {
    variable devices
    set key [dict get $kit serial],$device
    if {![info exists devices($key)]} {
        set devices($key) [FindSubckt $kit [Holder $kit $device] $device]
    }
    return $devices($key)
}

proc ragbias::card::Temperature {value} {
    if {![string is double -strict $value] || $value <= -273.15} {
        ragbias::fail "temperature must be a number of degrees C above -273.15, not '$value'"
    }
    return [expr {double($value)}]
}

# Read one diode card figure, by any of its names
proc ragbias::card::Figure {kit model name locals} {
    variable card
    lassign [dict get $card $name] names default
    foreach alias $names {
        if {[dict exists $model parameters $alias]} {
            return [Calculate $kit [dict get $model parameters $alias] $locals {}]
        }
    }
    if {$default eq ""} {
        ragbias::fail "[dict get $model file] line [dict get $model line]: the card gives no [lindex $names 0]"
    }
    return $default
}

# Diode figures for one instance
proc ragbias::card::diode {kit device area perimeter {temperature ""}} {
    variable charge
    variable boltzmann
    variable kelvin
    variable nominal
    foreach {name number unit} [list area $area um2 perimeter $perimeter um] {
        if {![string is double -strict $number] || $number <= 0} {
            ragbias::fail "the diode's $name must be a positive number of $unit, not '$number'"
        }
    }
    set subckt [Device $kit $device]
    set file [dict get $subckt file]

    # Bind the instance parameters
    set locals {}
    foreach {name record} [dict get $subckt defaults] {
        dict set locals $name [Calculate $kit $record $locals {}]
    }
    if {![dict exists $locals area] || ![dict exists $locals perim]} {
        ragbias::fail "$file line [dict get $subckt line]: $device takes no area and perim parameters"
    }
    dict set locals area [expr {double($area)}]
    dict set locals perim [expr {double($perimeter)}]
    foreach {name record} [dict get $subckt parameters] {
        dict set locals $name [Calculate $kit $record $locals {}]
    }

    # Take the one diode element
    if {[llength [dict get $subckt diodes]] != 1 || [llength [dict get $subckt others]] != 0} {
        ragbias::fail "$file line [dict get $subckt line]: $device is not a plain diode (its subcircuit must hold exactly one D element)"
    }
    set element [lindex [dict get $subckt diodes] 0]
    set scaled [dict create area 1.0 pj 0.0 m 1.0]
    foreach {name record} [dict get $element settings] {
        if {![dict exists $scaled $name]} {
            ragbias::fail "$file line [dict get $record line]: $device sets $name on its diode, which is not handled"
        }
        dict set scaled $name [Calculate $kit $record $locals {}]
    }
    set multiplier [dict get $scaled m]
    set junction [expr {[dict get $scaled area] * $multiplier}]
    set edge [expr {[dict get $scaled pj] * $multiplier}]
    set name [dict get $element model]
    if {![dict exists $subckt models $name]} {
        ragbias::fail "$file line [dict get $element line]: the model $name is not in the $device subcircuit"
    }
    set model [dict get $subckt models $name]
    if {[dict get $model type] ne "d"} {
        ragbias::fail "$file line [dict get $model line]: $name is not a diode model"
    }

    # Read the card
    set figures {}
    foreach figure {is jsw n ns cj cjsw mj mjsw vj vjsw eg xti cta ctp tpb tphp tm1 tm2 rs trs1 trs2 tref tlev tlevc level} {
        dict set figures $figure [Figure $kit $model $figure $locals]
    }
    dict with figures {}
    foreach switch {level tlev tlevc} {
        if {[set $switch] != round([set $switch])} {
            ragbias::fail "$file line [dict get $model line]: $name has $switch = [set $switch], which is not a whole number"
        }
        set $switch [expr {round([set $switch])}]
    }
    if {$level ni {1 3}} {
        ragbias::fail "$file line [dict get $model line]: $name is a level $level diode, only levels 1 and 3 are handled"
    }
    if {$temperature eq ""} {
        set temperature $tref
    }
    set temperature [Temperature $temperature]
    foreach {law value handled} [list tlev $tlev {0 1} tlevc $tlevc {1}] {
        if {$value ni $handled && $temperature != $tref} {
            ragbias::fail "$file line [dict get $model line]: $name has $law = $value, whose temperature law is not handled, so it can be read only at its tref of $tref C"
        }
    }

    # Scale saturation currents as ngspice does for tlev 0 and 1
    set absolute [expr {$temperature + $kelvin}]
    set ratio [expr {$absolute / ($tref + $kelvin)}]
    set thermal [expr {$boltzmann * $absolute / $charge}]
    set js [expr {$is * exp(($ratio - 1) * $eg / ($n * $thermal) + $xti / $n * log($ratio))}]

    # Scale the sidewall with ns, which defaults to 1 even where the card's n applies to its current
    set jsw [expr {$jsw * exp(($ratio - 1) * $eg / ($ns * $thermal) + $xti / $ns * log($ratio))}]

    # Scale capacitance from ngspice's 27 C, not from the card's tref
    set shift [expr {$temperature - $tref}]
    set cjt $cj
    set cjswt $cjsw
    set vjt $vj
    set vjswt $vjsw
    if {$tlevc == 1} {
        set rise [expr {$temperature - $nominal}]
        set cjt [expr {$cj * (1 + $cta * $rise)}]
        set cjswt [expr {$cjsw * (1 + $ctp * $rise)}]
        set vjt [expr {$vj - $tpb * $rise}]
        set vjswt [expr {$vjsw - $tphp * $rise}]
    }
    foreach {label potential} [list pb $vjt php $vjswt] {
        if {$potential <= 0} {
            ragbias::fail "$file line [dict get $model line]: at $temperature C the $label of $name falls to [format %.4g $potential] V"
        }
    }

    set result [dict create device $device element [dict get $element name] model $name file $file temp $temperature tref $tref \
        area $junction perimeter $edge \
        is [expr {$js * $junction + $jsw * $edge}] is_area [expr {$js * $junction}] is_perimeter [expr {$jsw * $edge}] \
        js $js jsw $jsw n $n ns $ns \
        cj0 [expr {$cjt * $junction + $cjswt * $edge}] cj $cjt cjsw $cjswt \
        mj [expr {$mj * (1 + $tm1 * $shift + $tm2 * $shift * $shift)}] mjsw $mjsw vj $vjt vjsw $vjswt \
        rs [expr {$rs * (1 + $trs1 * $shift + $trs2 * $shift * $shift)}] eg $eg xti $xti]
    if {[dict exists $model parameters bv]} {
        dict set result bv [Calculate $kit [dict get $model parameters bv] $locals {}]
    }
    foreach {key number} $result {
        if {$number in {Inf -Inf}} {
            ragbias::fail "$file line [dict get $model line]: at $temperature C the $key of $name overflows"
        }
    }
    return $result
}

# How the tool's decks take a diode with no series resistance: {name subcircuit settings}
proc ragbias::card::series_free {kit device} {
    set subckt [Device $kit $device]
    if {[dict exists $subckt parameters rs_int]} {
        return [list $device "" rs_int=0]
    }

    # Copy the subcircuit under a name of the tool's, with rs zeroed in its model, because a card that
    # fixes rs at a few nano-ohms inside its model stalls the dc solve and takes no rs_int from the instance
    set relative [dict get $subckt file]
    set body [lindex [SubcktText [file join [dict get $kit folder] $relative] $relative $device] 1]
    set copy ragbias_[regsub {^sky130_fd_pr__} $device {}]_rs0
    if {[regsub -all -line -nocase {^(\+\s*rs\s*=\s*)\S.*$} $body {\10} body] != 1} {
        ragbias::fail "$relative line [dict get $subckt line]: $device has no rs_int and not exactly one rs line in its model"
    }
    regsub -nocase "^(\\s*\\.subckt\\s+)$device\\M" $body "\\1$copy" body
    regsub -nocase {\.ends\M[^\n]*$} $body ".ends $copy" body
    return [list $copy "* $copy: $device of $relative with rs = 0, written by ragbias\n$body" ""]
}

# Lines of a minimal deck for one device
proc ragbias::card::includes {kit device} {
    set file [Holder $kit $device]
    set lines {}
    foreach step [dict get $kit section] {
        set role [dict get $step role]
        if {$role eq "param"} {
            lappend lines {*}[dict get $step lines]
        } elseif {$role in {parameters global} || [dict get $step relative] eq $file} {
            lappend lines ".include \"[dict get $step path]\""
        }
    }
    return $lines
}

# A device kept in the corner's own files rather than the continuous models, such as a varactor:
# its parsed subcircuit and the lines of a minimal deck for it
proc ragbias::card::corner_device {kit device} {
    set found ""
    set parameters {}
    set pending {}
    foreach step [dict get $kit section] {
        if {[dict get $step role] eq "other"} {
            lappend pending [dict get $step path]
        }
    }

    # Walk the corner's files, keeping those of parameters alone and the one that holds the device
    set seen {}
    while {[llength $pending]} {
        set pending [lassign $pending path]
        if {$path in $seen} {
            continue
        }
        lappend seen $path
        set text [Slurp $path]
        if {$found eq "" && [regexp {^[a-z0-9_]+$} $device] && [SubcktStart $text $device] >= 0} {
            set found $path
        }
        if {[string first /corners/ $path] < 0} {
            continue
        }
        set keywords {}
        foreach statement [Statements $text [file tail $path]] {
            set keyword [Keyword $statement]
            lappend keywords $keyword
            if {$keyword eq ".include"} {
                set words [regexp -all -inline {\S+} [dict get $statement text]]
                lappend pending [file normalize [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]]
            }
        }
        if {[llength $keywords] && [lsort -unique $keywords] eq ".param"} {
            lappend parameters $path
        }
    }
    if {$found eq ""} {
        ragbias::fail "unknown device $device (no such subcircuit in the files of the [dict get $kit corner] corner of the kit's library)"
    }

    # Parse the subcircuit, named by its file
    set subckt [Subckt [file tail $found] {*}[SubcktText $found [file tail $found] $device]]

    # Deck lines: the section's parameters, its parameter and rescap files, the corner's parameter files, the device
    set lines {}
    foreach step [dict get $kit section] {
        set role [dict get $step role]
        if {$role eq "param"} {
            lappend lines {*}[dict get $step lines]
        } elseif {$role in {parameters rescap}} {
            lappend lines ".include \"[dict get $step path]\""
        }
    }
    foreach path [concat $parameters [list $found]] {
        lappend lines ".include \"$path\""
    }
    return [dict create subckt $subckt includes $lines file $found]
}

# Access-network resistances at a temperature
proc ragbias::card::resistance {kit {temperature 30}} {
    set temperature [Temperature $temperature]
    set result {}
    foreach {figure sheet} [resistors $kit] {
        set rise [expr {$temperature - [dict get $sheet tref]}]
        dict set result $figure [expr {[dict get $sheet nominal] * (1 + [dict get $sheet tc1] * $rise + [dict get $sheet tc2] * $rise * $rise)}]
    }
    return $result
}

# Nominal values, units and temperature terms of the access network
proc ragbias::card::resistors {kit} {
    variable figures
    set result {}
    foreach {figure name} $figures {
        if {$figure eq "pwell"} {
            dict set result $figure [Pwell $kit $name]
        } else {
            dict set result $figure [Sheet $kit $name]
        }
    }
    return $result
}

# Read a resistor model's value and coefficients
proc ragbias::card::Sheet {kit name} {
    variable nominal
    if {![dict exists $kit models $name]} {
        ragbias::fail "no resistor model $name in the [dict get $kit corner] section (it is read from continuous/models_resistors.spice)"
    }
    set model [dict get $kit models $name]
    set parameters [dict get $model parameters]
    set where "[dict get $model file] line [dict get $model line]"
    if {[dict exists $parameters rsh]} {
        set result [dict create unit ohm/sq nominal [Calculate $kit [dict get $parameters rsh] {} {}]]
    } elseif {[dict exists $parameters res]} {
        set result [dict create unit ohm nominal [Calculate $kit [dict get $parameters res] {} {}]]
    } else {
        ragbias::fail "$where: resistor model $name gives neither rsh nor res"
    }

    # Refer the coefficients to the card's tref as the kit intends, although ngspice 45 ignores tref on resistor models and works from 27 C
    set result [dict merge $result [dict create tc1 0.0 tc2 0.0 tref $nominal]]
    foreach {key alias} {tc1 tc1 tc2 tc2 tref tnom tref tref} {
        if {[dict exists $parameters $alias]} {
            dict set result $key [Calculate $kit [dict get $parameters $alias] {} {}]
        }
    }
    dict set result model $name
    return $result
}

# Read the isolated-pwell resistor's sheet and temperature terms
proc ragbias::card::Pwell {kit name} {
    set file ""
    foreach include [dict get $kit section] {
        if {[dict get $include role] eq "resistors"} {
            set file [dict get $include relative]
        }
    }
    if {$file eq ""} {
        ragbias::fail "the [dict get $kit corner] section includes no continuous/models_resistors.spice"
    }
    set subckt [FindSubckt $kit $file $name]
    if {$subckt eq ""} {
        ragbias::fail "no subcircuit $name in $file"
    }

    # Take the terms of its temper polynomial, since it has no resistor model of its own
    set terms {}
    foreach {label local} {tref tref tc1 vvt tc2 ut} {
        if {![dict exists [dict get $subckt parameters] $local]} {
            ragbias::fail "$file line [dict get $subckt line]: $name does not set $local"
        }
        dict set terms $label [Calculate $kit [dict get $subckt parameters $local] {} {}]
    }
    return [dict merge [dict create unit ohm/sq nominal [value $kit sw_pw_rs]] $terms [dict create model $name]]
}
