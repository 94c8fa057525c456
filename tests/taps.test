# Distributor bench figure tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias taps.tcl]

set cases [file join $root tests cases taps]
set fixtures [file join $root tests fixtures taps]

# Reading a row
test taps-1.1 {a row gives its values after the scale} -body {
    ragbias::taps::row [file join $cases low.data] 3
} -result {-1e-6 -0.0012 -0.0013}

test taps-1.2 {a garbled value fails} -body {
    user_error {ragbias::taps::row [file join $cases garbled.data] 3}
} -match glob -result {*/garbled.data: '1.3x-03' is not a finite number}

test taps-1.3 {a short row fails} -body {
    user_error {ragbias::taps::row [file join $cases short.data] 3}
} -match glob -result {*/short.data has 3 columns, not 4}

test taps-1.4 {two rows fail} -body {
    user_error {ragbias::taps::row [file join $cases two_rows.data] 3}
} -match glob -result {*/two_rows.data holds 2 rows, not one}

test taps-1.5 {an empty file fails} -body {
    user_error {ragbias::taps::row [file join $cases empty.data] 3}
} -match glob -result {*/empty.data holds 0 rows, not one}

test taps-1.6 {a missing file fails} -body {
    user_error {ragbias::taps::row [file join $cases nothing.data] 3}
} -match glob -result {*/nothing.data: no such file}

# Feeds from two injected currents
test taps-2.1 {each feed is its change of drop over the change of current, in either order of the runs} -body {
    set low [ragbias::taps::row [file join $cases low.data] 3]
    set high [ragbias::taps::row [file join $cases high.data] 3]
    list [lmap ohm [ragbias::taps::feeds $low $high] {format %.1f $ohm}] [lmap ohm [ragbias::taps::feeds $high $low] {format %.1f $ohm}]
} -result {{1200.0 1300.0} {1200.0 1300.0}}

test taps-2.2 {runs of one current fail} -body {
    user_error {ragbias::taps::feeds {1e-6 1.2e-3} {1e-6 1.3e-3}}
} -result {both runs inject 1e-6 A, so they give no resistance}

test taps-2.3 {runs of unequal feeds fail} -body {
    user_error {ragbias::taps::feeds {-1e-6 1.2e-3 1.3e-3} {1e-6 1.2e-3}}
} -result {the two runs give 2 and 1 feeds}

test taps-2.4 {the bench's feed at tt and 27 C against a hand calculation from the kit's card} -body {
    # res_high_po at tt: a head of 345.8312 ohm over weff + 0.1558 um, and a body of 325 ohm a square over
    # leff / weff, with weff = w - 0.001 um, leff = l + 0.247 um and tc1 = 0.514e-3, tc2 = 0.122e-5 about 30 C
    set weff [expr {1.41 - 0.001}]
    set body [expr {325.0 * (4.004 + 0.247) / $weff * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2)}]
    set hand [expr {345.8312 / ($weff + 0.1558) + $body}]
    set low [ragbias::taps::row [file join $fixtures feed_low.data] 5]
    set high [ragbias::taps::row [file join $fixtures feed_high.data] 5]
    set feeds [ragbias::taps::feeds $low $high]
    list [format %.1f $hand] [llength $feeds] [lmap ohm $feeds {expr {abs($ohm / $hand - 1) < 1e-3}}]
} -result {1200.0 4 {1 1 1 1}}

# Start-up of the taps
proc wave {first second} {
    set times {}
    for {set index 0} {$index <= 160} {incr index} {
        lappend times [expr {$index * 0.1e-6}]
    }
    dict create time $times tap0 [lmap time $times {apply $first $time}] tap1 [lmap time $times {apply $second $time}]
}

# a tap that settles from 5% high with a time constant, and one that is flat
set slow {{time} {expr {$time < 10e-6 ? 1.05 : 1.0 + 0.05 * exp(-($time - 10e-6) / 1e-6)}}}
set flat {{time} {expr {1.0}}}

test taps-3.1 {the slowest tap sets the figure, within 5 ns of the exponential's ln(2.5) us, in either order of the taps} -body {
    set a [ragbias::taps::startup [wave $slow $flat] {1.0 1.0}]
    set b [ragbias::taps::startup [wave $flat $slow] {1.0 1.0}]
    set exact [expr {log(2.5) * 1e-6}]
    list [expr {abs([dict get $a tstart] - $exact) < 5e-9}] [dict get $a slowest] [expr {abs([dict get $b tstart] - $exact) < 5e-9}] [dict get $b slowest]
} -result {1 tap0 1 tap1}

test taps-3.2 {a tap settled before the ramp ends gives zero} -body {
    dict get [ragbias::taps::startup [wave $flat $flat] {1.0 1.0}] tstart
} -result 0.0

test taps-3.3 {a tap that ends just past the 2% band gets no figure} -body {
    set result [ragbias::taps::startup [wave {{time} {expr {1.0201}}} $flat] {1.0 1.0}]
    list [dict exists $result tstart] [dict get $result outside]
} -result {0 tap0}

test taps-3.4 {a tap that ends just inside the 2% band gets its figure} -body {
    set result [ragbias::taps::startup [wave {{time} {expr {1.0199}}} $flat] {1.0 1.0}]
    dict get $result tstart
} -result 0.0

test taps-3.5 {a wave that is not a number fails} -body {
    set bad [wave $flat $flat]
    dict set bad tap1 [lreplace [dict get $bad tap1] 5 5 nan]
    user_error {ragbias::taps::startup $bad {1.0 1.0}}
} -result {waveform sample 'nan' is not a finite number}

cleanupTests
