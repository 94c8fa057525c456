# Wiring resistance tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias wiring.tcl]

set tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# Strips and collectors: 20 squares of metal2 at 0.125 ohm, and a third of it when collected
test wiring-1.1 {a strip is its squares times the sheet} -body {
    near [ragbias::wiring::strip 0.125 40 2] 2.5
} -result 1

test wiring-1.2 {a collector fed evenly along its length is a third of the strip} -body {
    near [ragbias::wiring::collector 0.125 40 2] [expr {2.5 / 3}]
} -result 1

test wiring-1.3 {a strip of no width fails} -body {
    catch {ragbias::wiring::strip 0.125 40 0} message
    set message
} -result {wiring: a strip needs numbers above zero, not '0'}

test wiring-1.4 {a garbled length fails} -body {
    catch {ragbias::wiring::strip 0.125 forty 2} message
    set message
} -result {wiring: a strip needs numbers above zero, not 'forty'}

# Cut grids: 0.06 border, 0.2 cuts at 0.2 spacing, so 3 um holds 7 cuts and 0.6 um just 2
test wiring-2.1 {a contact holds as many cuts as the grid allows} -body {
    list [ragbias::wiring::cuts 0.06 0.2 0.2 3.0] [ragbias::wiring::cuts 0.06 0.2 0.2 0.72] [ragbias::wiring::cuts 0.06 0.2 0.2 0.719]
} -result {7 2 1}

test wiring-2.2 {a contact too small for a cut fails} -body {
    catch {ragbias::wiring::cuts 0.06 0.2 0.2 0.31} message
    set message
} -result {wiring: a contact of 0.31 um holds no cut of 0.2 um}

# Ladders: one tap is its branch plus the spine, two equal taps at one point halve the branch
test wiring-3.1 {one tap is its branch in series with the spine to it} -body {
    near [ragbias::wiring::ladder 0.047 6 {60 1.0}] [expr {1.0 + 0.047 * 10}]
} -result 1

test wiring-3.2 {two equal branches at one point are in parallel} -body {
    near [ragbias::wiring::ladder 0.047 6 {60 1.0 60 1.0}] [expr {0.5 + 0.047 * 10}]
} -result 1

# Taps at 30 and 60 um on a spine of 1 ohm per 30 um: ((1 + 1) parallel 2) + 1 = 2 ohm
test wiring-3.3 {taps in either order give the same ladder} -body {
    set sheet [expr {6.0 / 30}]
    list [near [ragbias::wiring::ladder $sheet 6 {30 2.0 60 1.0}] 2.0] [near [ragbias::wiring::ladder $sheet 6 {60 1.0 30 2.0}] 2.0]
} -result {1 1}

test wiring-3.4 {a nearer tap of lower resistance lowers the ladder more than a farther one} -body {
    set sheet [expr {6.0 / 30}]
    expr {[ragbias::wiring::ladder $sheet 6 {30 1.0 60 2.0}] < [ragbias::wiring::ladder $sheet 6 {30 2.0 60 1.0}]}
} -result 1

test wiring-3.5 {a ladder with an odd list fails} -body {
    catch {ragbias::wiring::ladder 0.047 6 {60}} message
    set message
} -result {wiring: a ladder needs pairs of distance and branch resistance, not '60'}

# Values of the kit's Magic tech file
test wiring-4.1 {the ngspice style gives metal2 at 0.125 ohm and via2 at 3.41 ohm a cut} -body {
    list [ragbias::wiring::tech_value $tech resist (allm2)/metal2] [ragbias::wiring::tech_value $tech contact m3c]
} -result {0.125 3.41}

test wiring-4.2 {the via2 and via3 cut grids come from the GDS output} -body {
    list [ragbias::wiring::tech_grid $tech VIA2] [ragbias::wiring::tech_grid $tech VIA3]
} -result {{0.04 0.2 0.2} {0.06 0.2 0.2}}

test wiring-4.3 {a type the tech file lacks fails} -body {
    catch {ragbias::wiring::tech_value $tech contact nokit} message
    string match {wiring: no contact nokit in the ngspice style of *} $message
} -result 1

test wiring-4.4 {a missing tech file fails} -body {
    catch {ragbias::wiring::tech_value /nonexistent/nokit.tech contact m3c} message
    set message
} -result {wiring: no tech file /nonexistent/nokit.tech}

test wiring-4.5 {a missing tech file fails for a cut grid too} -body {
    catch {ragbias::wiring::tech_grid /nonexistent/nokit.tech VIA2} message
    set message
} -result {wiring: no tech file /nonexistent/nokit.tech}

cleanupTests
