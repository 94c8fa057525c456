# Proof sweep tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias sweep.tcl]

set cases [file join $root tests cases sweep]

proc point {name} {
    global cases
    ragbias::sweep::figures [file join $cases $name proof.txt]
}

proc sweep {args} {
    global root
    set status [catch {exec tclsh [file join $root checks proof_sweep.tcl] {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

# Reading one point
test sweep-1.1 {a point's figures are read from the line that signoff sim printed} -body {
    set figures [point inside]
    list [dict get $figures ton_error_pct] [dict get $figures unity_error_pct]
} -result {19.99 5.0075}

test sweep-1.2 {a garbled figure fails} -body {
    user_error {point garbled}
} -match glob -result {proof sweep: */garbled/proof.txt: cannot read 'ton_error_pct=19.9.9'}

test sweep-1.3 {a missing figure fails} -body {
    user_error {point missing_figure}
} -match glob -result {proof sweep: */missing_figure/proof.txt gives no unity_error_pct, so the point was not compared with its prediction}

test sweep-1.4 {two lines of figures fail} -body {
    user_error {point two_lines}
} -match glob -result {proof sweep: */two_lines/proof.txt holds 2 lines of driver_proof figures, not one}

test sweep-1.5 {a run that printed no figures fails} -body {
    user_error {point empty}
} -match glob -result {proof sweep: */empty/proof.txt holds 0 lines of driver_proof figures, not one}

test sweep-1.6 {a point without output fails} -body {
    user_error {point nothing}
} -match glob -result {proof sweep: no output */nothing/proof.txt}

# Counting the points that hold, just inside and just past 20%, in both orders
test sweep-2.1 {a point just inside holds and one just past misses} -body {
    lassign [ragbias::sweep::summary [list inside [point inside] past [point past]]] lines holding missed
    list $holding $missed [lindex $lines end]
} -result {1 past {1 of 2 points within 20% on ion, ton and toff}}

test sweep-2.2 {the count does not depend on the order} -body {
    lassign [ragbias::sweep::summary [list past [point past] inside [point inside]]] lines holding missed
    list $holding $missed [lindex $lines end]
} -result {1 past {1 of 2 points within 20% on ion, ton and toff}}

test sweep-2.3 {a point line gives every error and the verdict} -body {
    lassign [ragbias::sweep::summary [list past [point past] inside [point inside]]] lines
    lrange $lines 0 1
} -result {{past    ion 0.14%  ton 20.01%  toff 0.46%  loop gain 0.41%  unity 5.01%  missed (ton)} {inside  ion 0.14%  ton 19.99%  toff 0.46%  loop gain 0.41%  unity 5.01%  held}}

test sweep-2.4 {an ON current or a toff just past misses as well} -body {
    lassign [ragbias::sweep::summary [list ion_past [point ion_past] toff_past [point toff_past]]] lines holding missed
    list $holding $missed [string range [lindex $lines 0] end-11 end] [string range [lindex $lines 1] end-12 end]
} -result {0 {ion_past toff_past} {missed (ion)} {missed (toff)}}

# The check's verdict
test sweep-3.1 {enough points hold and the miss is listed} -body {
    sweep -hold 1 -misses [file join $cases misses_listed] [file join $cases inside] [file join $cases past]
} -result {0 {proof sweep: past misses, a listed miss}}

test sweep-3.2 {a miss that is not listed fails} -body {
    sweep -hold 1 -misses [file join $cases misses_none] [file join $cases past] [file join $cases inside]
} -match glob -result {1 {proof sweep: past misses and is not listed in */misses_none as proof_sweep-past}}

test sweep-3.3 {too few points holding fails} -body {
    sweep -hold 2 -misses [file join $cases misses_listed] [file join $cases inside] [file join $cases past]
} -result {1 {proof sweep: 1 points hold, fewer than the 2 needed}}

test sweep-3.4 {a point that cannot be read fails the sweep} -body {
    sweep -hold 1 -misses [file join $cases misses_listed] [file join $cases inside] [file join $cases garbled]
} -match glob -result {1 {proof sweep: */garbled/proof.txt: cannot read 'ton_error_pct=19.9.9'}}

test sweep-3.5 {a missing list of misses fails} -body {
    sweep -hold 1 -misses [file join $cases nothing] [file join $cases inside]
} -match glob -result {1 {proof sweep: no list of misses */nothing}}

test sweep-3.6 {a missing count fails} -body {
    sweep [file join $cases inside]
} -result {1 {proof sweep: usage: checks/proof_sweep.tcl -hold N [-misses FILE] FOLDER...}}

cleanupTests
