# ragbias card tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias card.tcl]

set kit [ragbias::card::load tt]
set small [ragbias::card::load tt [file join $root tests cases card_kit sky130.lib.spice]]
set pd2nw sky130_fd_pr__diode_pd2nw_05v5
set pw2nd sky130_fd_pr__diode_pw2nd_05v5

# Run a deck in a scratch folder and read what it prints
proc simulate {name lines} {
    set folder [makeDirectory ngspice-$name-[clock clicks]]
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $name: [lindex [split [string trim $output] \n] end]"
    }
    set printed {}
    foreach {line key number} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set printed $key $number
    }
    return $printed
}

# Build a deck around one 0.64 x 0.64 pd2nw unit
proc unit_deck {models temperature} {
    global pd2nw
    return [concat [list "ragbias card test deck"] $models [list \
        ".option gmin=1e-18" \
        ".temp $temperature" \
        "v1 a 0 dc 0 ac 1" \
        "x1 a 0 $pd2nw area=0.4096 perim=2.56" \
        ".control" \
        "set numdgt=12" \
        "dc v1 0.3 0.3 0.1" \
        "print @d.x1.d$pd2nw\[id\]" \
        "ac lin 1 1meg 1meg" \
        "print imag(i(v1))" \
        ".endc" \
        ".end"]]
}

# Saturation current and zero-bias capacitance from a run
proc measured {printed temperature} {
    global pd2nw
    set thermal [expr {1.38064852e-23 * ($temperature + 273.15) / 1.6021766208e-19}]
    set current [dict get $printed @d.x1.d$pd2nw\[id\]]
    set saturation [expr {$current / (exp(0.3 / (1.3632 * $thermal)) - 1)}]
    set capacitance [expr {abs([dict get $printed imag(i(v1))]) / (2 * acos(-1) * 1e6)}]
    return [list $saturation $capacitance $current]
}

# Expressions

test card-1.1 {SPICE suffixes scale numbers} -body {
    lmap text {1.0u 0.017u 10k 2meg 2MEG 5m 3M 1e-12 10mil} {ragbias::card::evaluate $kit $text}
} -result {1e-6 1.7e-8 10000.0 2000000.0 2000000.0 0.005 0.003 1e-12 0.000254}

test card-1.2 {delimiters, power and division work on reals} -body {
    lmap text {{{2*3}+1} '4/8' 2**3 1/2 {exp(0)+LOG(1)}} {ragbias::card::evaluate $kit $text}
} -result {7.0 0.5 8.0 0.5 1.0}

test card-1.3 {statistical terms take their nominal} -body {
    lmap text {{EXP(AGAUSS(0,0.26,1))} {GAUSS(5,0.1,1)} {{2.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)}} {
        ragbias::card::evaluate $kit $text
    }
} -result {1.0 5.0 2.0}

test card-1.4 {min and max pick either order} -body {
    lmap text {max(2,3) max(3,2) min(2,3) min(3,2)} {ragbias::card::evaluate $kit $text}
} -result {3.0 3.0 2.0 2.0}

test card-1.5 {local names come before the kit's} -body {
    list [ragbias::card::evaluate $kit {area*rs_int} {area 2 rs_int 3}] \
        [ragbias::card::evaluate $kit {corner_factor*2}] [ragbias::card::evaluate $kit {corner_factor*2} {corner_factor 5}]
} -result {6.0 2.0 10.0}

foreach {name text message} {
    1.6 0.3x4 {cannot read expression '0.3x4' (bad number 0.3x4)}
    1.7 (1+2 {cannot read expression '(1+2' (bad syntax)}
    1.8 {2 3} {cannot read expression '2 3' (bad syntax)}
    1.9 {foo(1)} {cannot read expression 'foo(1)' (unknown function foo)}
    1.10 {a[b]} {cannot read expression 'a[b]' (stray 'a[b]')}
    1.11 nokit {parameter nokit is not defined in the tt section}
    1.12 {sqrt(-1)} {cannot evaluate 'sqrt(-1)' (domain error: argument not in valid range)}
    1.13 0x10 {cannot read expression '0x10' (bad number 0x10)}
} {
    test card-$name "a bad expression fails in one line: $text" -body {
        user_error {ragbias::card::evaluate $kit $text}
    } -result $message
}

test card-1.14 {a local that is not a number fails in one line} -body {
    user_error {ragbias::card::evaluate $kit area {area wide}}
} -result {local area must be a number, not 'wide'}

# Parameters

test card-2.1 {parameters are evaluated through the kit's expressions} -body {
    list [near [ragbias::card::value $kit sw_func_psd_nw_cj] [expr {0.0007408 / 7.3802e-4}]] \
        [ragbias::card::value $kit SW_RCVIA] [ragbias::card::value $kit MC_PR_SWITCH]
} -result {1 4.5 0.0}

test card-2.2 {the text after a closing brace is part of the value} -body {
    ragbias::card::value [ragbias::card::load mc] sw_rcvia
} -result 5.5

test card-2.3 {corners read their own parameter files} -body {
    list [ragbias::card::value [ragbias::card::load hh] sw_rnw] [ragbias::card::value [ragbias::card::load ll] sw_rnw]
} -result {2160.0 1240.0}

test card-2.4 {a later definition wins in either order} -body {
    list [ragbias::card::value $small twice] [ragbias::card::value $small again]
} -result {2.0 4.0}

test card-2.5 {an unknown parameter fails in one line} -body {
    user_error {ragbias::card::value $kit nokit}
} -result {parameter nokit is not defined in the tt section}

test card-2.6 {an undefined reference names its file and line} -body {
    user_error {ragbias::card::value $small orphan}
} -result {continuous/parameters_faults.spice line 2: parameter nothere is not defined in the tt section}

test card-2.7 {a parameter loop names its file and line} -body {
    user_error {ragbias::card::value $small first}
} -result {continuous/parameters_faults.spice line 4: parameter loop first -> second -> third -> first}

# Diode cards

test card-3.1 {the pd2nw unit card against a hand calculation} -body {
    # is = 2.1483e-17 * 0.4096 + 8.04e-16 * 2.56 = 2.0670394e-15 A
    # cj = 0.0007408e-12 F/um2, cjsw = 9.88e-17 * 0.0007408 / 7.3802e-4 F/um, cta and ctp from 27 C:
    # cj0 = 7.408e-16 * 0.4096 * (1 + 0.0012407 * 3) + 9.917218e-17 * 2.56 * (1 + 0.00037357 * 3) = 5.587263e-16 F
    set card [ragbias::card::diode $kit $pd2nw 0.4096 2.56]
    list [near [dict get $card is] 2.0670394368e-15] [near [dict get $card cj0] 5.587263479e-16] \
        [dict get $card n] [dict get $card mj]
} -result {1 1 1.3632 0.34629}

test card-3.2 {the pw2nd unit card against a hand calculation} -body {
    # is = 2.75e-15 * 0.4096 + 6e-16 * 2.56 = 2.6624e-15 A
    # cj0 = 1.35e-15 * 0.4096 * (1 + 0.000792 * 3) + 3.6001e-17 * 2.56 * (1 + 1e-5 * 3) = 6.464392e-16 F
    set card [ragbias::card::diode $kit $pw2nd 0.4096 2.56]
    list [near [dict get $card is] 2.6624e-15] [near [dict get $card cj0] 6.464391578e-16] \
        [dict get $card n] [dict get $card mj]
} -result {1 1 1.2928 0.44}

test card-3.3 {the card reports where it came from and defaults to its tref} -body {
    set card [ragbias::card::diode $kit $pd2nw 0.4096 2.56]
    lmap key {model file temp tref rs} {dict get $card $key}
} -result {pdiode continuous/models_diodes.spice 30.0 30.0 6e-10}

test card-3.4 {junction potential and capacitance at 125 C against a hand calculation} -body {
    # pb = 0.6587 - 0.0020386 * 98 = 0.4589172 V, cj = 7.408e-16 * (1 + 0.0012407 * 98) F/um2
    set card [ragbias::card::diode $kit $pd2nw 0.4096 2.56 125]
    list [near [dict get $card vj] 0.4589172] [near [dict get $card cj] 8.3087283488e-16] [dict get $card temp]
} -result {1 1 125.0}

test card-3.5 {pb reaches zero just past 350.11 C} -body {
    # 27 + 0.6587 / 0.0020386 = 350.1139 C
    list [dict get [ragbias::card::diode $kit $pd2nw 0.4096 2.56 350.11] temp] \
        [string match {continuous/models_diodes.spice line 1116: at 350.12 C the pb of pdiode falls to -* V} \
            [user_error {ragbias::card::diode $kit $pd2nw 0.4096 2.56 350.12}]]
} -result {350.11 1}

test card-3.6 {temperatures stop at absolute zero} -body {
    list [dict get [ragbias::card::diode $kit $pd2nw 0.4096 2.56 -273.14] temp] \
        [user_error {ragbias::card::diode $kit $pd2nw 0.4096 2.56 -273.15}] \
        [user_error {ragbias::card::diode $kit $pd2nw 0.4096 2.56 hot}]
} -result {-273.14 {temperature must be a number of degrees C above -273.15, not '-273.15'} {temperature must be a number of degrees C above -273.15, not 'hot'}}

foreach {name area perimeter message} {
    3.7 0 2.56 {the diode's area must be a positive number of um2, not '0'}
    3.8 0.4096 -1 {the diode's perimeter must be a positive number of um, not '-1'}
    3.9 wide 2.56 {the diode's area must be a positive number of um2, not 'wide'}
} {
    test card-$name "a bad size fails in one line: $area $perimeter" -body {
        user_error {ragbias::card::diode $kit $pd2nw $area $perimeter}
    } -result $message
}

test card-3.10 {a small area is still taken} -body {
    dict get [ragbias::card::diode $kit $pd2nw 1e-6 2.56] area
} -result 1e-6

test card-3.11 {an unknown device fails in one line} -body {
    user_error {ragbias::card::diode $kit nokit 0.4096 2.56}
} -result {unknown device nokit (no such diode subcircuit in the tt section of the kit's library)}

test card-3.12 {a card of the tiny library evaluates its local parameters} -body {
    set card [ragbias::card::diode $small test_diode 2 1]
    list [near [dict get $card is] 2e-15] [near [dict get $card cj0] 1e-15] [dict get $card rs]
} -result {1 1 1e-10}

test card-3.13 {an unhandled tlevc is read only at tref} -body {
    list [dict get [ragbias::card::diode $small test_diode_tlevc0 1 1] cj0] \
        [user_error {ragbias::card::diode $small test_diode_tlevc0 1 1 31}]
} -result {5e-16 {continuous/models_diodes.spice line 21: tdiode0 has tlevc = 0, whose temperature law is not handled, so it can be read only at its tref of 30.0 C}}

test card-3.14 {a garbled card names its file and line} -body {
    user_error {ragbias::card::diode $small test_diode_garbled 1 1}
} -result "continuous/models_diodes.spice line 29: cannot read '+ cj = \{0.5e-15'"

test card-3.15 {an undefined parameter in a card names its file and line} -body {
    user_error {ragbias::card::diode $small test_diode_undefined 1 1}
} -result {continuous/models_diodes.spice line 39: parameter nothere is not defined in the tt section}

test card-3.16 {a subcircuit of other elements is not a diode} -body {
    user_error {ragbias::card::diode $small test_stack 1 1}
} -result {continuous/models_diodes.spice line 43: test_stack is not a plain diode (its subcircuit must hold exactly one D element)}

# Against ngspice

test card-4.1 {the minimal deck holds the section's parameters, its parameter files, global models and the device's file} -body {
    set lines [ragbias::card::includes $kit $pd2nw]
    list [llength $lines] [lindex $lines 0] [lmap line [lrange $lines 5 end] {file tail [lindex $line 1]}]
} -result {10 {.param MC_MM_SWITCH=0} {parameters_fet_tt.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice models_diodes.spice}}

test card-4.2 {the minimal deck keeps the section's order} -body {
    lmap line [ragbias::card::includes $small test_diode] {
        expr {[string match .include* $line] ? [file tail [lindex $line 1]] : $line}
    }
} -result {{.param corner_factor=1} {.param again = 3} parameters_tt.spice parameters_faults.spice {.param twice = 2} models_diodes.spice}

foreach {name temperature} {4.3 30 4.4 125} {
    test card-$name "ngspice gives the card's saturation current and capacitance at $temperature C" -body {
        set card [ragbias::card::diode $kit $pd2nw 0.4096 2.56 $temperature]
        lassign [measured [simulate unit$temperature [unit_deck [ragbias::card::includes $kit $pd2nw] $temperature]] $temperature] saturation capacitance
        list [near $saturation [dict get $card is] 1e-3] [near $capacitance [dict get $card cj0] 1e-3]
    } -result {1 1}
}

test card-4.5 {the minimal deck matches a deck that loads the whole library} -body {
    set library [dict get $kit library]
    set whole [lindex [measured [simulate whole [unit_deck [list ".lib \"$library\" tt"] 30]] 30] 2]
    set minimal [lindex [measured [simulate minimal [unit_deck [ragbias::card::includes $kit $pd2nw] 30]] 30] 2]
    near $minimal $whole 1e-9
} -result 1

# Access network

test card-5.1 {access figures at tt against a hand calculation} -body {
    set figures [ragbias::card::resistance $kit]
    lmap figure {nwell pwell pdiff li licon_p licon_n mcon via1} {dict get $figures $figure}
} -result {1700.0 3816.0 197.0 12.3 600.0 182.0 9.3 4.5}

test card-5.2 {access figures at 125 C against a hand calculation} -body {
    # nwell = 1700 * (1 + 1.483e-3 * 95 + 7.824e-6 * 95^2) = 2059.5442 ohm/sq
    # licon_p = 600 * (1 + 5.25e-4 * 95 + 3.544e-6 * 95^2) = 649.11576 ohm
    set figures [ragbias::card::resistance $kit 125]
    list [near [dict get $figures nwell] 2059.54422] [near [dict get $figures licon_p] 649.11576]
} -result {1 1}

test card-5.3 {the pwell figure takes its subcircuit's temperature terms} -body {
    # 3816 * (1 + 3.531e-3 * 95 + 7.238e-6 * 95^2) = 5345.3305 ohm/sq
    set pwell [dict get [ragbias::card::resistors $kit] pwell]
    list [near [dict get [ragbias::card::resistance $kit 125] pwell] 5345.3304972] \
        [dict get $pwell tc1] [dict get $pwell tref] [dict get $pwell model]
} -result {1 0.003531 30.0 sky130_fd_pr__res_iso_pw}

test card-5.4 {the network's units and coefficients come from the kit's models} -body {
    set sheets [ragbias::card::resistors $kit]
    lmap figure {nwell licon_p} {lmap key {unit tc1 tref model} {dict get $sheets $figure $key}}
} -result {{ohm/sq 0.001483 30.0 rnwell} {ohm 0.000525 30.0 mrcp}}

test card-5.5 {a section without contact parameters fails in one line} -body {
    user_error {ragbias::card::resistance [ragbias::card::load mc]}
} -result {continuous/models_resistors.spice line 123: parameter rcp is not defined in the mc section}

test card-5.6 {a bad temperature fails in one line} -body {
    user_error {ragbias::card::resistance $kit warm}
} -result {temperature must be a number of degrees C above -273.15, not 'warm'}

# Kit and library

test card-6.1 {an unknown corner fails in one line} -body {
    user_error {ragbias::card::load nokit}
} -result {unknown corner nokit (the kit's library has tt, sf, ff, ss, fs, ll, hh, hl, lh, tt_mm, sf_mm, ff_mm, ss_mm, fs_mm, ll_mm, hh_mm, hl_mm, lh_mm, mc)}

test card-6.2 {a missing PDK_ROOT fails in one line} -setup {
    set saved $env(PDK_ROOT)
} -body {
    unset env(PDK_ROOT)
    set unset [user_error {ragbias::card::load tt}]
    set env(PDK_ROOT) ""
    list $unset [user_error {ragbias::card::load tt}]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {{PDK_ROOT is not set} {PDK_ROOT is not set}}

test card-6.3 {a kit that is not installed fails in one line} -setup {
    set saved [array get env PDK]
} -body {
    set env(PDK) nokit
    user_error {ragbias::card::load tt}
} -cleanup {
    unset env(PDK)
    array set env $saved
} -result "no ngspice library at [file join $env(PDK_ROOT) nokit libs.tech combined sky130.lib.spice]"

test card-6.4 {a garbled parameter file fails at load with its file and line} -body {
    user_error {ragbias::card::load garbled [file join $root tests cases card_kit sky130.lib.spice]}
} -result {continuous/parameters_garbled.spice line 3: cannot read '+ depth = 0.3x4'}

test card-6.5 {a missing included file fails at load with the include's line} -body {
    user_error {ragbias::card::load missing [file join $root tests cases card_kit sky130.lib.spice]}
} -result {sky130.lib.spice line 17: the included file continuous/parameters_gone.spice is missing}

test card-6.6 {a corner is looked up in the given library} -body {
    user_error {ragbias::card::load hh [file join $root tests cases card_kit sky130.lib.spice]}
} -result {unknown corner hh (the kit's library has tt, garbled, missing)}

cleanupTests
