# ragbias diode extract tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias diode.tcl]

set cases [file join $root tests cases]
set pd2nw sky130_fd_pr__diode_pd2nw_05v5
set pw2nd sky130_fd_pr__diode_pw2nd_05v5

# Read the recorded forward sweep, without its V = 0 point
proc recorded_sweep {} {
    global cases
    set handle [open [file join $cases forward_pd2nw.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set volts {}
    set currents {}
    foreach line [lrange $lines 3 end] {
        lassign $line volt current
        lappend volts $volt
        lappend currents $current
    }
    return [list [lrange $volts 1 end] [lrange $currents 1 end]]
}

# Ideal diode sweep whose ideality turns from n to n times a factor at a knee
proc kinked_sweep {n factor knee} {
    set vt [ragbias::fit::thermal_voltage 30]
    set volts {}
    set currents {}
    for {set index 1} {$index <= 160} {incr index} {
        set volt [expr {$index * 0.005}]
        if {$volt <= $knee} {
            set current [expr {1e-15 * (exp($volt / ($n * $vt)) - 1)}]
        } else {
            set at_knee [expr {1e-15 * (exp($knee / ($n * $vt)) - 1)}]
            set current [expr {$at_knee * exp(($volt - $knee) / ($n * $factor * $vt))}]
        }
        lappend volts $volt
        lappend currents $current
    }
    return [list $volts $currents]
}

# Read a figure from the printed table
proc figure {output name} {
    if {![regexp -line "^  $name +(\\S+)" $output -> value]} {
        error "no $name in the table"
    }
    return $value
}

# Unit geometry
test diode-1.1 {the drawn unit's contacts come out of the rules} -body {
    set geometry [ragbias::unit::geometry 0.64 0.64]
    lmap key {island_contacts ring_contacts island_mcons ring_mcons} {dict get $geometry $key}
} -result {4 16 4 15}

test diode-1.2 {an island just under 0.64 um holds one contact, at 0.64 um four} -body {
    list [dict get [ragbias::unit::geometry 0.6399 0.6399] island_contacts] [dict get [ragbias::unit::geometry 0.64 0.64] island_contacts]
} -result {1 4}

test diode-1.3 {an island too small for a contact is refused} -body {
    user_error {ragbias::unit::geometry 0.25 0.64}
} -result {a 0.25 x 0.64 um island holds no contact}

test diode-1.4 {unit sizes are read as W x L in um} -body {
    list [ragbias::unit::size t 0.64x0.64] [ragbias::unit::size t 1x2] [ragbias::unit::tag 0.64 0.64]
} -result {{0.64 0.64} {1.0 2.0} 0.64x0.64}

foreach {name text} {1.5 0.64x 1.6 x0.64 1.7 0.64*0.64 1.8 0x0.64 1.9 -1x1 1.10 abc} {
    test diode-$name "a malformed unit size is refused: $text" -body {
        user_error [list ragbias::unit::size t $text]
    } -result "t: -unit must be WxL in um, such as 0.64x0.64, not '$text'"
}

# Fits
test diode-2.1 {the median takes unequal values in either order} -body {
    list [ragbias::fit::median {3 1 2}] [ragbias::fit::median {1 3 2}] \
        [ragbias::fit::median {4 1 3 2}] [ragbias::fit::median {2 3 1 4}]
} -result {2 2 2.5 2.5}

test diode-2.2 {a straight line is fitted exactly} -body {
    lmap value [ragbias::fit::line {1 2 3 4} {3 5 7 9}] {format %.6f $value}
} -result {2.000000 1.000000}

test diode-2.3 {the window of the recorded sweep runs from 3kT/q to where the slope bends} -body {
    lassign [recorded_sweep] volts currents
    set fit [ragbias::fit::forward $volts $currents 30]
    list [lmap volt [dict get $fit window] {format %.3f $volt}] [dict get $fit points]
} -result {{0.080 0.690} 123}

test diode-2.4 {the window's fit matches the card's Is and n} -body {
    lassign [recorded_sweep] volts currents
    set fit [ragbias::fit::forward $volts $currents 30]
    list [near [dict get $fit is] 2.06704e-15 0.005] [near [dict get $fit n] 1.3632 0.001]
} -result {1 1}

# Kept as a known case: up to 1.0 V the unit's Rs bends the top of the sweep, so Is comes out
# 59% high and n 4.8% high.
test diode-2.5 {a fit through the high-current end is biased} -body {
    lassign [recorded_sweep] volts currents
    set fit [ragbias::fit::exponential $volts $currents 30 15 [expr {[llength $volts] - 1}] 1.36]
    list [format %.3e [dict get $fit is]] [format %.4f [dict get $fit n]]
} -result {3.285e-15 1.4282}

test diode-2.6 {a bend of 0.4% stays in the window, one of 0.6% ends it} -body {
    set inside [ragbias::fit::forward {*}[kinked_sweep 1.3 1.004 0.4] 30]
    set outside [ragbias::fit::forward {*}[kinked_sweep 1.3 1.006 0.4] 30]
    list [format %.3f [lindex [dict get $inside window] 1]] [format %.3f [lindex [dict get $outside window] 1]]
} -result {0.800 0.400}

test diode-2.7 {a sweep that falls back is refused} -body {
    user_error {ragbias::fit::forward {0.01 0.02 0.03 0.05 0.04 0.06 0.07 0.08 0.09} {1 2 3 4 5 6 7 8 9} 30}
} -result {a forward sweep needs rising voltages and positive currents, not 0.04 V at 5 A}

test diode-2.8 {a negative current is refused} -body {
    user_error {ragbias::fit::forward {0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09} {1 2 3 -4 5 6 7 8 9} 30}
} -result {a forward sweep needs rising voltages and positive currents, not 0.04 V at -4 A}

test diode-2.9 {a sweep of seven points is refused} -body {
    user_error {ragbias::fit::forward {0.1 0.2 0.3 0.4 0.5 0.6 0.7} {1 2 3 4 5 6 7} 30}
} -result {a forward sweep needs 8 or more points of voltage and current, not 7 and 7}

test diode-2.10 {a sweep that starts above 3kT/q is refused} -body {
    lassign [kinked_sweep 1.3 1.0 1.0] volts currents
    user_error [list ragbias::fit::forward [lrange $volts 20 end] [lrange $currents 20 end] 30]
} -result {the forward sweep must start below and reach above 3kT/q (0.0784 V)}

test diode-2.11 {a sweep with no straight part is refused} -body {
    set volts {}
    set currents {}
    foreach index {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24} {
        lappend volts [expr {$index * 0.01}]
        lappend currents [expr {1e-12 * ($index % 2 ? $index : 2 * $index)}]
    }
    string match {the forward sweep *} [user_error [list ragbias::fit::forward $volts $currents 30]]
} -result 1

test diode-2.12 {the junction law is recovered from its own curve} -body {
    set reverses {}
    for {set index 0} {$index <= 66} {incr index} {
        lappend reverses [expr {3.3 * $index / 66}]
    }
    set law {cj 0.5e-15 mj 0.44 vbi 0.73 cp 0.09e-15 rms 0}
    set capacitances [lmap reverse $reverses {ragbias::fit::capacitance $law $reverse}]
    set fit [ragbias::fit::junction $reverses $capacitances]
    list [near [dict get $fit cj] 0.5e-15 1e-4] [near [dict get $fit mj] 0.44 1e-4] \
        [near [dict get $fit vbi] 0.73 1e-4] [near [dict get $fit cp] 0.09e-15 1e-3]
} -result {1 1 1 1}

test diode-2.13 {Cp is held at zero where the best fit would make it negative} -body {
    set reverses {}
    for {set index 0} {$index <= 66} {incr index} {
        lappend reverses [expr {3.3 * $index / 66}]
    }
    set capacitances [lmap reverse $reverses {expr {3.0343e-16 / (1 + $reverse / 0.6587) ** 0.34629 + 2.5388e-16 / (1 + $reverse / 0.7418) ** 0.29781}}]
    set fit [ragbias::fit::junction $reverses $capacitances]
    list [dict get $fit cp] [format %.3f [dict get $fit mj]]
} -result {0.0 0.322}

test diode-2.14 {a negative capacitance is refused} -body {
    user_error {ragbias::fit::junction {0 0.5 1 1.5 2 2.5} {1e-15 9e-16 -8e-16 7e-16 6e-16 5e-16}}
} -result {a C-V sweep needs reverse voltages of zero or more and positive capacitances, not -8e-16 F at 1 V}

test diode-2.15 {a C-V sweep with unpaired points is refused} -body {
    user_error {ragbias::fit::junction {0 0.5 1 1.5 2 2.5} {1e-15 9e-16 8e-16}}
} -result {a C-V sweep needs 6 or more points of reverse voltage and capacitance, not 6 and 3}

# De-embedding: a 300 ohm, 0.5 fF unit behind 1 ohm of probe and 5 fF of pad, as a hand calculation at 10 GHz
proc structure {frequency rs cj probe pad} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set pad_admittance [list 0.0 [expr {$omega * $pad}]]
    set admittance $pad_admittance
    if {$rs ne ""} {
        set unit [ragbias::fit::cinv [list $rs [expr {-1.0 / ($omega * $cj)}]]]
        set admittance [list [expr {[lindex $unit 0]}] [expr {[lindex $unit 1] + [lindex $pad_admittance 1]}]]
    }
    set impedance [ragbias::fit::cinv $admittance]
    return [list [expr {[lindex $impedance 0] + $probe}] [lindex $impedance 1]]
}

test diode-2.16 {de-embedding recovers the unit behind its pad and probe} -body {
    set diode [structure 1e10 300 0.5e-15 1.0 5e-15]
    set open [structure 1e10 "" "" 1.0 5e-15]
    set result [ragbias::fit::deembed 1e10 $diode $open {1.0 0.0}]
    list [format %.4f [dict get $result rs]] [format %.6e [dict get $result cj]]
} -result {300.0000 5.000000e-16}

test diode-2.17 {fco matches a hand calculation for 300 ohm and 1 fF} -body {
    format %.4e [ragbias::diode::fco 300 1e-15]
} -result 5.3052e+11

# Hand calculation: CT(0) = 0.6 fF, CT(3.3) = 0.5 / (1 + 3.3/0.7)^0.5 + 0.1 = 0.30916 fF,
# so Smin = 1.66667e15, Smax = 3.23452e15 and fcd = 1.56785e15 / (2 pi 300) = 8.3177e11 Hz.
test diode-2.18 {fcd matches a hand calculation from the junction law} -body {
    lmap value [ragbias::diode::fcd 300 {cj 0.5e-15 mj 0.5 vbi 0.7 cp 0.1e-15} 3.3] {format %.4e $value}
} -result {8.3177e+11 1.6667e+15 3.2345e+15}

# Command line
set project [scratch_project]
lassign [ragbias_run $project [list diode extract -device $pd2nw -unit 0.64x0.64 -corner tt]] status output

test diode-3.1 {a unit is extracted and recorded} -body {
    list $status [last_line $output] [file exists [file join $project build records $pd2nw-0.64x0.64-tt.json]] \
        [file exists [file join $project build records $pd2nw-0.64x0.64-tt.spice]] [glob -nocomplain -directory [file join $project build runs] *]
} -match glob -result {0 {diode extract: 3 ngspice runs took * s of * s} 1 1 {}}

# Hand calculation of Rs from the kit's figures at tt and 30 C for the 0.64 x 0.64 pd2nw unit:
#   anode contacts, 4 licon on p+ of 600 ohm                150.00
#   anode mcons, 4 of 9.3 ohm                                 2.33
#   cathode contacts, 16 licon on n+ of 182 ohm              11.38
#   cathode mcons, 15 of 9.3 ohm                              0.62
#   n-well of 1700 ohm/sq under the island, drained at its
#   four edges, Rsh/24                                       70.83
#   n-well across the 0.27 um gap, four trapezoids from
#   0.64 to 1.18 um in parallel, (Rsh/2) ln(1.18/0.64) / 4  130.00
#   total, without spreading in the p+ island               365.2 ohm
test diode-3.2 {Rs agrees with a hand calculation within 15%} -body {
    set rs [figure $output Rs]
    list [near $rs 365.2 0.15] $rs
} -match glob -result {1 *}

test diode-3.3 {the printed fcd agrees with the printed junction law and Rs} -body {
    set cj [expr {[figure $output Cj] * 1e-15}]
    set cp [expr {[figure $output Cp] * 1e-15}]
    set mj [figure $output mj]
    set vbi [figure $output Vbi]
    set rs [figure $output Rs]
    set smin [expr {1.0 / ($cj + $cp)}]
    set smax [expr {1.0 / ($cj / (1 + 3.3 / $vbi) ** $mj + $cp)}]
    set expected [expr {($smax - $smin) / (2 * acos(-1) * $rs) / 1e12}]
    list [near [figure $output fcd] $expected 0.005] [format %.4f $expected] [figure $output fcd]
} -match glob -result {1 * *}

test diode-3.4 {the record holds the figures of the table} -body {
    set record [ragbias::record::load [file join $project build records $pd2nw-0.64x0.64-tt.json]]
    list [dict get $record device] [dict get $record unit] [dict get $record corner] [dict get $record temp_c] \
        [near [dict get $record rs_ohm] [figure $output Rs] 1e-4] [near [expr {[dict get $record fco_hz] / 1e12}] [figure $output fco] 1e-3]
} -result [list $pd2nw 0.64x0.64 tt 30 1 1]

test diode-3.5 {an extraction at 125 C matches the card at 125 C} -body {
    set hot [scratch_project]
    lassign [ragbias_run $hot [list diode extract -device $pd2nw -unit 0.64x0.64 -corner tt -temp 125]] status text
    set record [ragbias::record::load [file join $hot build records $pd2nw-0.64x0.64-tt.json]]
    set card [ragbias::card::diode [ragbias::card::load tt] $pd2nw 0.4096 2.56 125]
    list $status [dict get $record temp_c] [near [dict get $record is_a] [dict get $card is] 0.01] [near [dict get $record cj0_f] [dict get $card cj0] 0.01]
} -result {0 125 1 1}

# Bad input leaves the earlier record intact
proc failed_run {arguments record {environment {}}} {
    set clean [scratch_project]
    set path [file join $clean build records $record]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle earlier
    close $handle
    lassign [ragbias_run $clean $arguments $environment] status output
    set handle [open $path]
    set kept [string trim [read $handle]]
    close $handle
    return [list $status [llength [split [string trim $output] \n]] [last_line $output] $kept]
}

test diode-4.1 {the device nokit fails in one line} -body {
    failed_run {diode extract -device nokit -unit 0.64x0.64 -corner tt} nokit-0.64x0.64-tt.json
} -result {1 1 {ragbias: unknown device nokit (no such diode subcircuit in the tt section of the kit's library)} earlier}

test diode-4.2 {a malformed unit size fails in one line} -body {
    failed_run [list diode extract -device $pd2nw -unit 0.64by0.64 -corner tt] $pd2nw-0.64x0.64-tt.json
} -result {1 1 {ragbias: diode extract: -unit must be WxL in um, such as 0.64x0.64, not '0.64by0.64'} earlier}

test diode-4.3 {a missing PDK_ROOT fails in one line} -body {
    failed_run [list diode extract -device $pd2nw -unit 0.64x0.64 -corner tt] $pd2nw-0.64x0.64-tt.json {PDK_ROOT ""}
} -result {1 1 {ragbias: PDK_ROOT is not set} earlier}

test diode-4.4 {a failed ngspice run is named with its folder and log} -body {
    set bin [makeDirectory brokenspice-[clock clicks]]
    makeFile "#!/bin/sh\necho 'Error: deliberately broken ngspice' >&2\nexit 1" [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    failed_run [list diode extract -device $pd2nw -unit 0.64x0.64 -corner tt] $pd2nw-0.64x0.64-tt.json [list PATH $bin:$env(PATH)]
} -match glob -result {1 * {ragbias: diode extract: ngspice failed in build/runs/diode-*-tt-0.64x0.64/ac, see build/runs/diode-*-tt-0.64x0.64/ac/ac.log} earlier}

test diode-4.5 {an unknown corner fails in one line} -body {
    lrange [failed_run [list diode extract -device $pd2nw -unit 0.64x0.64 -corner nokit] $pd2nw-0.64x0.64-nokit.json] 0 1
} -result {1 1}

foreach {name arguments message} {
    4.6 {-unit 0.64x0.64 -corner tt} {ragbias: diode extract: -device D is required}
    4.7 {-device sky130_fd_pr__diode_pd2nw_05v5 -unit 0.64x0.64 -vr 0} {ragbias: diode extract: -vr must be above zero, not '0'}
    4.8 {-device sky130_fd_pr__diode_pd2nw_05v5 -unit 0.64x0.64 -vr abc} {ragbias: diode extract: -vr must be a number, not 'abc'}
    4.9 {-device sky130_fd_pr__diode_pd2nw_05v5 -unit 0.64x0.64 -keep 2} {ragbias: diode extract: -keep must be 0 or 1, not '2'}
    4.10 {-device sky130_fd_pr__diode_pd2nw_05v5 -unit 0.64x0.64 -step 1} {ragbias: diode extract: unknown option -step (known: -device -unit -corner -vr -temp -keep)}
} {
    test diode-$name "bad options fail in one line: $arguments" -body {
        failed_run [concat {diode extract} $arguments] $pd2nw-0.64x0.64-tt.json
    } -result [list 1 1 $message earlier]
}

# Q of one-ports
proc series_rc {resistance capacitance frequencies} {
    lmap frequency $frequencies {list $resistance [expr {-1.0 / (2 * acos(-1) * $frequency * $capacitance)}]}
}

proc decades {low high points} {
    set frequencies {}
    set count [expr {int(round(log10($high / $low) * $points))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend frequencies [expr {$low * 10 ** (double($index) / $points)}]
    }
    return $frequencies
}

# Hand calculation: Q = 1 / (2 pi f R C) falls through 1 at 1 / (2 pi 300 ohm 1 fF) = 5.3052e11 Hz
test diode-6.1 {Q of a series RC falls through 1 where a hand calculation puts it} -body {
    set frequencies [decades 1e10 1e14 200]
    format %.4e [ragbias::fit::unity_quality $frequencies [series_rc 300 1e-15 $frequencies]]
} -result 5.3052e+11

test diode-6.2 {a Q that never falls through 1 fails} -body {
    set frequencies [decades 1e10 1e11 20]
    user_error [list ragbias::fit::unity_quality $frequencies [series_rc 300 1e-15 $frequencies]]
} -result {Q never falls through 1 between 10000000000.0 and 100000000000.0 Hz}

test diode-6.3 {an impedance of negative resistance fails} -body {
    user_error {ragbias::fit::unity_quality {1e10 2e10 3e10} {{300 -1e5} {-3 -1e4} {300 -1e3}}}
} -result {a Q sweep needs rising frequencies and impedances of positive resistance and negative reactance, not -3 -1e4 ohm at 2e10 Hz}

test diode-6.4 {frequencies that fall fail} -body {
    user_error {ragbias::fit::unity_quality {1e10 3e10 2e10} {{300 -1e5} {300 -1e4} {300 -1e2}}}
} -result {a Q sweep needs rising frequencies, not 2e10 Hz after 3e10 Hz}

test diode-6.5 {a C-V sweep of five points, one short of the least, is refused} -body {
    user_error {ragbias::fit::junction {0 0.5 1 1.5 2} {1e-15 9e-16 8e-16 7e-16 6e-16}}
} -result {a C-V sweep needs 6 or more points of reverse voltage and capacitance, not 5 and 5}

# Variants of the kit's diodes
test diode-8.1 {the lvt and hvt variants take their unit's access network and say so} -body {
    lmap device {sky130_fd_pr__diode_pd2nw_05v5_lvt sky130_fd_pr__diode_pd2nw_05v5_hvt sky130_fd_pr__diode_pw2nd_05v5_lvt} {
        list [ragbias::unit::family $device] [regexp {^\S+ shares the diffusion, well and contacts of \S+ and adds the (low|high)-Vt implant} [ragbias::unit::shared $device]]
    }
} -result [list [list $pd2nw 1] [list $pd2nw 1] [list $pw2nd 1]]

test diode-8.2 {the units' own devices need no line about sharing} -body {
    list [ragbias::unit::family $pd2nw] [ragbias::unit::shared $pd2nw] [ragbias::unit::shared $pw2nd]
} -result [list $pd2nw {} {}]

test diode-8.3 {the supported devices are the two units and their three thin-oxide variants} -body {
    lsort [ragbias::unit::supported]
} -result {sky130_fd_pr__diode_pd2nw_05v5 sky130_fd_pr__diode_pd2nw_05v5_hvt sky130_fd_pr__diode_pd2nw_05v5_lvt sky130_fd_pr__diode_pw2nd_05v5 sky130_fd_pr__diode_pw2nd_05v5_lvt}

foreach {name device layer} {
    8.4 sky130_fd_pr__diode_pd2nw_11v0 {thick-oxide p+ diffusion (Magic's mvpdiode, under HVI)}
    8.5 sky130_fd_pr__diode_pw2nd_11v0 {thick-oxide n+ diffusion (Magic's mvndiode, under HVI)}
    8.6 sky130_fd_pr__diode_pw2nd_05v5_nvt {native thick-oxide n+ diffusion (Magic's nndiode, under HVI)}
} {
    test diode-$name "$device stops in one line naming the layer that differs" -body {
        lassign [failed_run [list diode extract -device $device -unit 0.64x0.64 -corner tt] $device-0.64x0.64-tt.json] status lines message kept
        list $status $lines [string match "*its diffusion is $layer, not the unit's thin-oxide*so no access network is known for it" $message] $kept
    } -result {1 1 1 earlier}
}

test diode-8.7 {a kit diode of no unit's family stops in one line} -body {
    lrange [failed_run {diode extract -device sky130_fd_pr__photodiode -unit 0.64x0.64 -corner tt} sky130_fd_pr__photodiode-0.64x0.64-tt.json] 0 1
} -result {1 1}

test diode-8.8 {a card with rs_int is zeroed on the instance, one without it is copied with rs = 0} -body {
    set kit [ragbias::card::load tt]
    lassign [ragbias::card::series_free $kit $pd2nw] own own_copy own_settings
    lassign [ragbias::card::series_free $kit sky130_fd_pr__diode_pd2nw_05v5_lvt] name copy settings
    set lines [split $copy \n]
    list $own $own_copy $own_settings $name $settings [llength [lsearch -all -regexp $lines {^\+\s*rs\s*=}]] \
        [lsearch -inline -regexp $lines {^\+\s*rs\s*=}] [lindex [regexp -all -inline {\S+} [lsearch -inline -regexp $lines {^\.subckt}]] 1] \
        [lsearch -inline -regexp $lines {^\.ends}]
} -result [list $pd2nw {} rs_int=0 ragbias_diode_pd2nw_05v5_lvt_rs0 {} 1 {+ rs = 0} ragbias_diode_pd2nw_05v5_lvt_rs0 {.ends ragbias_diode_pd2nw_05v5_lvt_rs0}]

test diode-8.9 {an lvt unit is extracted through its copy and matches its card} -body {
    set variant [scratch_project]
    set device sky130_fd_pr__diode_pd2nw_05v5_lvt
    lassign [ragbias_run $variant [list diode extract -device $device -unit 0.64x0.64 -corner tt]] code text
    set record [ragbias::record::load [file join $variant build records $device-0.64x0.64-tt.json]]
    set card [ragbias::card::diode [ragbias::card::load tt] $device 0.4096 2.56 30]
    list $code [regexp {takes that unit's access network} $text] [regexp {copy of its subcircuit with rs = 0} $text] \
        [near [dict get $record is_a] [dict get $card is] 0.01] [near [dict get $record bottom mj] [dict get $card mj] 0.01]
} -result {0 1 1 1 1}

# Bottom and sidewall apart
proc junction_pair {area perimeter} {
    set capacitances {}
    foreach reverse {0 0.5 1 1.5 2 2.5 3 3.3} {
        lappend capacitances [expr {$area * 1e-15 / (1 + $reverse / 0.7) ** 0.35 + $perimeter * 0.2e-15 / (1 + $reverse / 0.8) ** 0.25}]
    }
    return [list $area $perimeter $capacitances]
}

test diode-9.1 {two junctions of unequal perimeter give back the laws of the bottom and the sidewall} -body {
    lassign [ragbias::diode::separate [junction_pair 0.4096 2.56] [junction_pair 0.4096 5.44]] bottom sidewall
    set reverses {0 0.5 1 1.5 2 2.5 3 3.3}
    set checks {}
    foreach reverse $reverses a $bottom s $sidewall {
        lappend checks [expr {[near $a [expr {1e-15 / (1 + $reverse / 0.7) ** 0.35}] 1e-9] && [near $s [expr {0.2e-15 / (1 + $reverse / 0.8) ** 0.25}] 1e-9]}]
    }
    set fit [ragbias::fit::junction $reverses $bottom]
    list [lsort -unique $checks] [format %.4f [dict get $fit mj]] [format %.4f [dict get $fit vbi]]
} -result {1 0.3500 0.7000}

test diode-9.2 {the junctions may come in either order} -body {
    lassign [ragbias::diode::separate [junction_pair 0.4096 5.44] [junction_pair 0.4096 2.56]] bottom sidewall
    list [near [lindex $bottom 0] 1e-15 1e-9] [near [lindex $sidewall 0] 0.2e-15 1e-9]
} -result {1 1}

test diode-9.3 {two junctions of the same perimeter over area are refused} -body {
    user_error {ragbias::diode::separate [junction_pair 0.4096 2.56] [junction_pair 0.8192 5.12]}
} -result {two junctions of the same perimeter over area cannot separate the bottom from the sidewall}

test diode-9.4 {sweeps of unequal length are refused} -body {
    user_error {ragbias::diode::separate [junction_pair 0.4096 2.56] [list 0.4096 5.44 {1e-15 2e-15}]}
} -result {the two C-V sweeps hold 8 and 2 points}

test diode-9.5 {the strip keeps the unit's area at a quarter of its shorter side} -body {
    list [ragbias::diode::strip 0.64 0.64] [ragbias::diode::strip 1.0 0.5]
} -result {{0.4096 5.44} {0.5 8.25}}

test diode-9.6 {the recorded bottom mj is the card's, where the unit's single law is not} -body {
    set record [ragbias::record::load [file join $project build records $pd2nw-0.64x0.64-tt.json]]
    list [near [dict get $record bottom mj] [dict get $record card mj] 0.01] [near [dict get $record mj] [dict get $record card mj] 0.05] \
        [near [dict get $record sidewall mj] [dict get $record card mjsw] 0.01]
} -result {1 0 1}

# Proof bench outside sign-off
proc proof_bench {netlist} {
    global root env
    set folder [makeDirectory proof-[clock clicks]]
    set path [file join $folder cells.spice]
    set handle [open $path w]
    puts $handle $netlist
    close $handle
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $folder SIGNOFF_CORNER tt SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST $path]
    set status [catch {exec tclsh [file join $root bench diode_proof.tcl] 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status [last_line $output]]
}

test diode-7.1 {the proof bench refuses to run outside sign-off} -body {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set status [catch {exec tclsh [file join $root bench diode_proof.tcl] 2>@1} output]
    array set env $saved
    regsub {\nchild process exited abnormally$} $output "" output
    list $status [last_line $output]
} -result {1 {diode_proof: SIGNOFF_DIR is not set, so this bench runs only under signoff}}

test diode-7.2 {the proof bench refuses a unit of two diodes} -body {
    proof_bench ".subckt diode_unit anode cathode vss\nX1 anode cathode $pd2nw area=0.4096 perim=2.56\nX2 anode cathode $pd2nw area=0.4096 perim=2.56\n.ends"
} -result {1 {diode_proof: the netlist of diode_unit must hold one kit diode, not 2}}

test diode-7.3 {the proof bench refuses a unit that is not square} -body {
    proof_bench ".subckt diode_unit anode cathode vss\nX1 anode cathode $pd2nw area=0.4096 perim=2.6\n.ends"
} -result {1 {diode_proof: the diode of diode_unit is not square (area 0.4096 um2, perimeter 2.6 um)}}

# Schematic of the leaf
test diode-5.1 {the schematic of diode_unit passes its whole junction to the kit diode} -body {
    set kit [ragbias::card::load tt]
    set folder [makeDirectory schematic-[clock clicks]]
    set deck [concat [list "* diode_unit junction at zero bias"] [ragbias::card::includes $kit $pd2nw] \
        [list ".temp 30" ".include [file join $root netlist diode_unit.spice]" "Vbias bias 0 dc 0 ac 1" "X1 bias 0 0 diode_unit"] \
        [ragbias::diode::control] [list "ac lin 1 1meg 1meg" "wrdata c.txt i(Vbias)"] [ragbias::spice::finish]]
    ragbias::spice::run test $folder c $deck {c.txt}
    lassign [lindex [ragbias::spice::table test [file join $folder c.txt] 3] 0] frequency real imaginary
    set capacitance [expr {-$imaginary / (2 * acos(-1) * $frequency)}]
    set card [ragbias::card::diode $kit $pd2nw 0.4096 2.56]
    list [near $capacitance [dict get $card cj0] 0.005] [format %.4e $capacitance]
} -match glob -result {1 *}

cleanupTests
