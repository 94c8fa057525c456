# ragbias waveform measurement tests
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root lib ragbias wave.tcl]

set cases [file join $root tests cases wave]

# Steps into a 1 V final value, with a band of 20 mV, 19.9 ns and 20.1 ns after a start at 5 ns
set under_times {0 5e-9 24.8e-9 25e-9 40e-9}
set under_values {0 0 0.96 1.0 1.0}
set over_times {0 5e-9 25e-9 25.2e-9 40e-9}
set over_values {0 0 0.96 1.0 1.0}

test wave-1.1 {a rising step that enters the band 19.9 ns after the start settles within 20 ns} -body {
    set settle [ragbias::wave::settle $under_times $under_values 1.0 0.02 5e-9]
    list [near [expr {$settle - 5e-9}] 19.9e-9] [expr {$settle - 5e-9 < 20e-9}]
} -result {1 1}

test wave-1.2 {a rising step that enters the band 20.1 ns after the start misses 20 ns} -body {
    set settle [ragbias::wave::settle $over_times $over_values 1.0 0.02 5e-9]
    list [near [expr {$settle - 5e-9}] 20.1e-9] [expr {$settle - 5e-9 < 20e-9}]
} -result {1 0}

test wave-1.3 {a falling step enters the band at its upper edge} -body {
    near [ragbias::wave::settle {0 5e-9 24.8e-9 25e-9 40e-9} {1.8 1.8 0.04 0 0} 0 0.02 5e-9] 24.9e-9
} -result 1

# Enters at 9.9 ns, leaves, and comes back at 28 ns, from above and then from below
test wave-1.4 {after an excursion above the band the last entry counts} -body {
    near [ragbias::wave::settle {0 10e-9 15e-9 20e-9 30e-9 40e-9} {0 0.99 0.99 1.1 1.0 1.0} 1.0 0.02 0] 28e-9
} -result 1

test wave-1.5 {after an excursion below the band the last entry counts} -body {
    near [ragbias::wave::settle {0 10e-9 15e-9 20e-9 30e-9 40e-9} {2.0 1.01 1.01 0.9 1.0 1.0} 1.0 0.02 0] 28e-9
} -result 1

set ringing_times {0 10e-9 12e-9 14e-9 16e-9 18e-9 40e-9}
set ringing_values {0 1.0 1.015 0.985 1.01 0.995 1.0}

test wave-1.6 {ringing that stays inside the band keeps the first entry} -body {
    near [ragbias::wave::settle $ringing_times $ringing_values 1.0 0.02 0] 9.8e-9
} -result 1

test wave-1.7 {a start inside the band with no later exit is the answer} -body {
    near [ragbias::wave::settle $ringing_times $ringing_values 1.0 0.02 11e-9] 11e-9
} -result 1

test wave-1.8 {a start between samples outside the band is interpolated} -body {
    near [ragbias::wave::settle $ringing_times $ringing_values 1.0 0.02 5e-9] 9.8e-9
} -result 1

test wave-1.9 {a peak on the band edge stays inside} -body {
    near [ragbias::wave::settle {0 10e-9 12e-9 40e-9} {0 1.0 1.02 1.0} 1.0 0.02 0] 9.8e-9
} -result 1

test wave-1.10 {a peak just past the band edge moves the entry to its decay} -body {
    set expected [expr {12e-9 + (1.02 - 1.0201) / (1.0 - 1.0201) * 28e-9}]
    near [ragbias::wave::settle {0 10e-9 12e-9 40e-9} {0 1.0 1.0201 1.0} 1.0 0.02 0] $expected
} -result 1

test wave-1.11 {a waveform that ends just inside the band settles} -body {
    near [ragbias::wave::settle {0 10e-9 40e-9} {0 1.0199 1.0199} 1.0 0.02 0] [expr {0.98 / 1.0199 * 10e-9}]
} -result 1

test wave-1.12 {a waveform that ends just outside the band never settles} -body {
    user_error {ragbias::wave::settle {0 10e-9 40e-9} {0 1.0201 1.0201} 1.0 0.02 0}
} -result {waveform never settles within 0.02 of 1.0, ending at 1.0201}

test wave-1.13 {a band of 0 fails} -body {
    user_error {ragbias::wave::settle $under_times $under_values 1.0 0 5e-9}
} -result {band must be above zero, not 0}

test wave-1.14 {a negative band fails} -body {
    user_error {ragbias::wave::settle $under_times $under_values 1.0 -0.02 5e-9}
} -result {band must be above zero, not -0.02}

test wave-1.15 {a tiny band on a flat waveform returns the start} -body {
    near [ragbias::wave::settle {0 10e-9} {1.0 1.0} 1.0 1e-12 2e-9] 2e-9
} -result 1

test wave-1.16 {a start just before the first sample fails} -body {
    user_error {ragbias::wave::settle $under_times $under_values 1.0 0.02 -1e-15}
} -result {start -1e-15 lies outside the waveform's span of 0 to 40e-9}

test wave-1.17 {a start just after the last sample fails} -body {
    user_error {ragbias::wave::settle $under_times $under_values 1.0 0.02 40.001e-9}
} -result {start 40.001e-9 lies outside the waveform's span of 0 to 40e-9}

test wave-1.18 {a start on the last sample inside the band is the answer} -body {
    near [ragbias::wave::settle $under_times $under_values 1.0 0.02 40e-9] 40e-9
} -result 1

test wave-1.19 {a garbled final value fails} -body {
    user_error {ragbias::wave::settle $under_times $under_values 1.0V 0.02 5e-9}
} -result {final must be a finite number, not '1.0V'}

test wave-1.20 {a nan sample fails} -body {
    user_error {ragbias::wave::settle {0 1e-9 2e-9} {0 nan 1.0} 1.0 0.02 0}
} -result {waveform sample 'nan' is not a finite number}

# Two pulses of 1.8 V, rising at 1.5 ns and 7.5 ns and falling at 4.5 ns and 10.5 ns through 0.9 V
set pulse_times {0 1e-9 2e-9 4e-9 5e-9 7e-9 8e-9 10e-9 11e-9}
set pulse_values {0 0 1.8 1.8 0 0 1.8 1.8 0}
set inverted_values [lmap value $pulse_values {expr {1.8 - $value}}]

test wave-2.1 {the first rise counts} -body {
    near [ragbias::wave::crossing $pulse_times $pulse_values 0.9 rise] 1.5e-9
} -result 1

test wave-2.2 {the first fall counts, after a rise} -body {
    near [ragbias::wave::crossing $pulse_times $pulse_values 0.9 fall] 4.5e-9
} -result 1

test wave-2.3 {the first rise counts, after a fall} -body {
    near [ragbias::wave::crossing $pulse_times $inverted_values 0.9 rise] 4.5e-9
} -result 1

test wave-2.4 {the first fall counts, before a rise} -body {
    near [ragbias::wave::crossing $pulse_times $inverted_values 0.9 fall] 1.5e-9
} -result 1

test wave-2.5 {a rise after the first one is found past an after time} -body {
    near [ragbias::wave::crossing $pulse_times $pulse_values 0.9 rise 2e-9] 7.5e-9
} -result 1

test wave-2.6 {a fall after the first one is found past an after time} -body {
    near [ragbias::wave::crossing $pulse_times $pulse_values 0.9 fall 5e-9] 10.5e-9
} -result 1

test wave-2.7 {a crossing exactly at the after time counts} -body {
    set first [ragbias::wave::crossing $pulse_times $pulse_values 0.9 rise]
    expr {[ragbias::wave::crossing $pulse_times $pulse_values 0.9 rise $first] == $first}
} -result 1

test wave-2.8 {a crossing just before the after time does not count} -body {
    near [ragbias::wave::crossing $pulse_times $pulse_values 0.9 rise 1.5001e-9] 7.5e-9
} -result 1

test wave-2.9 {a crossing is interpolated between samples} -body {
    near [ragbias::wave::crossing $pulse_times $pulse_values 0.45 rise] 1.25e-9
} -result 1

test wave-2.10 {a bad edge word fails} -body {
    user_error {ragbias::wave::crossing $pulse_times $pulse_values 0.9 up}
} -result {edge must be rise or fall, not 'up'}

test wave-2.11 {no crossing after the after time fails} -body {
    user_error {ragbias::wave::crossing $pulse_times $pulse_values 0.9 rise 8e-9}
} -result {waveform has no rise crossing of 0.9 at or after 8e-9}

test wave-2.12 {a level above the waveform fails} -body {
    user_error {ragbias::wave::crossing $pulse_times $pulse_values 2.0 fall}
} -result {waveform has no fall crossing of 2.0 at or after 0}

test wave-2.13 {times and values of different lengths fail} -body {
    user_error {ragbias::wave::crossing [lrange $pulse_times 1 end] $pulse_values 0.9 rise}
} -result {waveform has 8 times but 9 values}

test wave-2.14 {a garbled level fails} -body {
    user_error {ragbias::wave::crossing $pulse_times $pulse_values high rise}
} -result {level must be a finite number, not 'high'}

test wave-2.15 {a waveform of one sample fails} -body {
    user_error {ragbias::wave::crossing 0 0 0.9 rise}
} -result {waveform needs at least 2 samples, not 1}

test wave-2.16 {a time that falls back fails} -body {
    user_error {ragbias::wave::crossing {0 2e-9 1e-9} {0 1.8 0} 0.9 rise}
} -result {waveform time 1e-9 falls back from 2e-9}

# Compare vectors by key and value
proc same_vectors {vectors expected} {
    if {[dict keys $vectors] ne [dict keys $expected]} {
        return "keys [dict keys $vectors]"
    }
    dict for {name values} $expected {
        set found [dict get $vectors $name]
        if {[llength $found] != [llength $values]} {
            return "$name has [llength $found] values"
        }
        foreach value $found want $values {
            if {![string is double -strict $value] || !($value == $want || [near $value $want])} {
                return "$name holds $found"
            }
        }
    }
    return same
}

set expected {time {0 1e-9 2e-9} out {0 0.9 1.8} in {1.8 0.9 0}}

test wave-3.1 {time and value pairs are read} -body {
    same_vectors [ragbias::wave::read [file join $cases pairs.txt] {out in}] $expected
} -result same

test wave-3.2 {one time column and its values are read} -body {
    same_vectors [ragbias::wave::read [file join $cases single.txt] {out in}] $expected
} -result same

test wave-3.3 {a breakpoint written twice is kept} -body {
    same_vectors [ragbias::wave::read [file join $cases breakpoint.txt] out] {time {0 1e-9 1e-9 2e-9} out {0 0.9 1.2 1.8}}
} -result same

test wave-3.4 {a missing file fails} -body {
    user_error {ragbias::wave::read [file join $cases absent.txt] {out in}}
} -result "[file join $cases absent.txt]: no such file"

test wave-3.5 {a garbled token fails} -body {
    user_error {ragbias::wave::read [file join $cases garbled.txt] {out in}}
} -result "[file join $cases garbled.txt] line 2: '9.0000000Oe-01' is not a finite number"

test wave-3.6 {a nan token fails} -body {
    user_error {ragbias::wave::read [file join $cases nan.txt] {out in}}
} -result "[file join $cases nan.txt] line 2: 'nan' is not a finite number"

test wave-3.7 {a row with a missing column fails} -body {
    user_error {ragbias::wave::read [file join $cases short_row.txt] {out in}}
} -result "[file join $cases short_row.txt] line 2 has 2 columns, not 3"

test wave-3.8 {a decreasing time fails} -body {
    user_error {ragbias::wave::read [file join $cases falling_time.txt] {out in}}
} -result "[file join $cases falling_time.txt] line 3: time 1.00000000e-09 falls back from 2.00000000e-09"

test wave-3.9 {an empty file fails} -body {
    user_error {ragbias::wave::read [file join $cases empty.txt] {out in}}
} -result "[file join $cases empty.txt]: no data rows"

test wave-3.10 {columns that fit neither layout fail} -body {
    user_error {ragbias::wave::read [file join $cases five_columns.txt] {out in}}
} -result "[file join $cases five_columns.txt] line 1 has 5 columns, which fit neither 3 (one time column) nor 4 (time and value pairs) for 2 vectors"

test wave-3.11 {one layout read with too many names fails} -body {
    user_error {ragbias::wave::read [file join $cases single.txt] {out in mid}}
} -result "[file join $cases single.txt] line 1 has 3 columns, which fit neither 4 (one time column) nor 6 (time and value pairs) for 3 vectors"

test wave-3.12 {a vector named time fails} -body {
    user_error {ragbias::wave::read [file join $cases single.txt] {time in}}
} -result "[file join $cases single.txt]: vector names must differ from each other and from time, not 'time in'"

test wave-3.13 {no vector names fail} -body {
    user_error {ragbias::wave::read [file join $cases single.txt] {}}
} -result "[file join $cases single.txt]: no vector names to read"

cleanupTests
