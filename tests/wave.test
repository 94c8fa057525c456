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

# Rises to 9 uA over a 10 us ramp toward 10 uA, entering the 5% band 0.99 us or 1.01 us after it
set ramp_times {0 10e-6 10.98e-6 11e-6 11.5e-6 13e-6}
set ramp_values {0 9e-6 9.4e-6 9.6e-6 10e-6 10e-6}
set late_times {0 10e-6 11e-6 11.02e-6 11.5e-6 13e-6}

test wave-4.1 {a wave entering the band 0.99 us after the ramp starts up in 0.99 us} -body {
    set startup [ragbias::wave::startup $ramp_times $ramp_values 10e-6 0.05 10e-6]
    list [near $startup 0.99e-6 1e-9] [expr {$startup < 1e-6}]
} -result {1 1}

test wave-4.2 {a wave entering the band 1.01 us after the ramp starts up just past 1 us} -body {
    set startup [ragbias::wave::startup $late_times $ramp_values 10e-6 0.05 10e-6]
    list [near $startup 1.01e-6 1e-9] [expr {$startup > 1e-6}]
} -result {1 1}

test wave-4.3 {the band is a fraction of the final value, as an absolute band for settle} -body {
    set startup [ragbias::wave::startup $ramp_times $ramp_values 10e-6 0.05 10e-6]
    set settle [ragbias::wave::settle $ramp_times $ramp_values 10e-6 0.5e-6 10e-6]
    near $startup [expr {$settle - 10e-6}]
} -result 1

# Enters at 10.25 us, leaves above at 11.125 us after a peak of +8% at 11.5 us, and is back at 11.8 us
set return_times {0 10e-6 10.5e-6 11.5e-6 12.1e-6 12.5e-6 13e-6}
set return_values {0 9e-6 10e-6 10.8e-6 10.2e-6 10e-6 10e-6}

test wave-4.4 {after an excursion above the band the last entry counts, not the first} -body {
    near [ragbias::wave::startup $return_times $return_values 10e-6 0.05 10e-6] 1.8e-6
} -result 1

test wave-4.5 {after a dip below the band the entry from below counts} -body {
    near [ragbias::wave::startup {0 10e-6 11e-6 12e-6 13e-6} {0 10e-6 10e-6 9e-6 10e-6} 10e-6 0.05 10e-6] 2.5e-6
} -result 1

# Two excursions above the band, the larger first or second, each back in the band in 0.2 us
set twice_times {0 10e-6 10.5e-6 10.7e-6 11.5e-6 11.7e-6 13e-6}
set larger_first {0 10e-6 12e-6 10e-6 11e-6 10e-6 10e-6}
set larger_second {0 10e-6 11e-6 10e-6 12e-6 10e-6 10e-6}

test wave-4.6 {of two excursions, the larger first, the return from the second counts} -body {
    near [ragbias::wave::startup $twice_times $larger_first 10e-6 0.05 10e-6] [expr {11.6e-6 - 10e-6}]
} -result 1

test wave-4.7 {of two excursions, the larger second, the return from the second counts} -body {
    near [ragbias::wave::startup $twice_times $larger_second 10e-6 0.05 10e-6] [expr {11.5e-6 + 0.2e-6 * 15 / 20 - 10e-6}]
} -result 1

test wave-4.8 {a wave settled before the ramp ends starts up in 0} -body {
    ragbias::wave::startup {0 8e-6 13e-6} {0 10e-6 10e-6} 10e-6 0.05 10e-6
} -result 0.0

test wave-4.9 {a wave in the band at the ramp's end that leaves later counts from its return} -body {
    near [ragbias::wave::startup {0 8e-6 11e-6 12e-6 13e-6} {0 10e-6 10e-6 11e-6 10e-6} 10e-6 0.05 10e-6] 2.5e-6
} -result 1

test wave-4.10 {a ramp end between samples outside the band counts to the entry later in that segment} -body {
    near [ragbias::wave::startup {0 9e-6 12e-6 13e-6} {0 8.7e-6 9.9e-6 10e-6} 10e-6 0.05 10e-6] 1e-6
} -result 1

test wave-4.11 {a wave ending 4.99% above the final value settles} -body {
    near [ragbias::wave::startup {0 10e-6 11e-6 13e-6} {0 9e-6 10.499e-6 10.499e-6} 10e-6 0.05 10e-6] [expr {0.5e-6 / 1.499e-6 * 1e-6}]
} -result 1

test wave-4.12 {a wave ending 5.01% above the final value never settles} -body {
    user_error {ragbias::wave::startup {0 10e-6 11e-6 13e-6} {0 9e-6 10.501e-6 10.501e-6} 10e-6 0.05 10e-6}
} -result {waveform ends at 1.0501e-05, 5.01% from 1e-05, outside the band of 5%}

test wave-4.13 {a wave ending 4.99% below the final value settles} -body {
    near [ragbias::wave::startup {0 10e-6 11e-6 13e-6} {0 9e-6 9.501e-6 9.501e-6} 10e-6 0.05 10e-6] [expr {0.5e-6 / 0.501e-6 * 1e-6}]
} -result 1

test wave-4.14 {a wave ending 5.01% below the final value never settles} -body {
    user_error {ragbias::wave::startup {0 10e-6 11e-6 13e-6} {0 9e-6 9.499e-6 9.499e-6} 10e-6 0.05 10e-6}
} -result {waveform ends at 9.499e-06, -5.01% from 1e-05, outside the band of 5%}

test wave-4.15 {a negative final value takes a band around itself} -body {
    set negative [lmap value $ramp_values {expr {-$value}}]
    near [ragbias::wave::startup $ramp_times $negative -10e-6 0.05 10e-6] 0.99e-6 1e-9
} -result 1

test wave-4.16 {a wave of the other sign than the final value never settles} -body {
    user_error {ragbias::wave::startup $ramp_times $ramp_values -10e-6 0.05 10e-6}
} -result {waveform ends at 1e-05, 200% from -1e-05, outside the band of 5%}

test wave-4.17 {a final value of zero fails} -body {
    user_error {ragbias::wave::startup $ramp_times $ramp_values 0.0 0.05 10e-6}
} -result {final must not be zero, as the band is a fraction of it}

test wave-4.18 {a garbled final value fails} -body {
    user_error {ragbias::wave::startup $ramp_times $ramp_values 10uA 0.05 10e-6}
} -result {final must be a finite number, not '10uA'}

test wave-4.19 {bands of 0, 1 and below 0 fail} -body {
    lmap band {0 1 -0.05} {user_error {ragbias::wave::startup $ramp_times $ramp_values 10e-6 $band 10e-6}}
} -result {{band must lie between 0 and 1, not 0} {band must lie between 0 and 1, not 1} {band must lie between 0 and 1, not -0.05}}

test wave-4.20 {a negative ramp end fails} -body {
    user_error {ragbias::wave::startup $ramp_times $ramp_values 10e-6 0.05 -1e-9}
} -result {ramp_end must not be negative, not -1e-9}

test wave-4.21 {a ramp end past the wave fails} -body {
    user_error {ragbias::wave::startup $ramp_times $ramp_values 10e-6 0.05 14e-6}
} -result {ramp_end 14e-6 lies outside the waveform's span of 0 to 13e-6}

test wave-4.22 {empty vectors fail} -body {
    user_error {ragbias::wave::startup {} {} 10e-6 0.05 10e-6}
} -result {waveform needs at least 2 samples, not 0}

test wave-4.23 {vectors of different lengths fail} -body {
    user_error {ragbias::wave::startup [lrange $ramp_times 1 end] $ramp_values 10e-6 0.05 10e-6}
} -result {waveform has 5 times but 6 values}

# Two peaks over 10 uA, the larger first or second
set peak_times {0 5e-6 8e-6 10e-6 11e-6 13e-6}
set peak_first {0 25e-6 10e-6 12e-6 10e-6 10e-6}
set peak_second {0 12e-6 10e-6 25e-6 10e-6 10e-6}

test wave-5.1 {of two peaks, the larger first counts} -body {
    near [ragbias::wave::overshoot $peak_times $peak_first 10e-6 0] 1.5
} -result 1

test wave-5.2 {of two peaks, the larger second counts} -body {
    near [ragbias::wave::overshoot $peak_times $peak_second 10e-6 0] 1.5
} -result 1

test wave-5.3 {a peak before the after time does not count} -body {
    near [ragbias::wave::overshoot $peak_times $peak_first 10e-6 8e-6] 0.2
} -result 1

test wave-5.4 {the value at an after time between samples counts} -body {
    near [ragbias::wave::overshoot $peak_times $peak_first 10e-6 6e-6] [expr {(25e-6 - 15e-6 / 3) / 10e-6 - 1}]
} -result 1

test wave-5.5 {a wave that never reaches its final value undershoots} -body {
    near [ragbias::wave::overshoot {0 10e-6 13e-6} {0 9.9e-6 9.9e-6} 10e-6 0] -0.01
} -result 1

test wave-5.6 {a negative final value peaks downward} -body {
    set negative [lmap value $peak_second {expr {-$value}}]
    near [ragbias::wave::overshoot $peak_times $negative -10e-6 0] 1.5
} -result 1

test wave-5.7 {a final value of zero fails} -body {
    user_error {ragbias::wave::overshoot $peak_times $peak_first 0 0}
} -result {final must not be zero, as the overshoot is a fraction of it}

test wave-5.8 {a garbled after time fails} -body {
    user_error {ragbias::wave::overshoot $peak_times $peak_first 10e-6 start}
} -result {after must be a finite number, not 'start'}

test wave-5.9 {an after time past the wave fails} -body {
    user_error {ragbias::wave::overshoot $peak_times $peak_first 10e-6 14e-6}
} -result {after 14e-6 lies outside the waveform's span of 0 to 13e-6}

test wave-5.10 {vectors of different lengths fail} -body {
    user_error {ragbias::wave::overshoot [lrange $peak_times 1 end] $peak_first 10e-6 0}
} -result {waveform has 5 times but 6 values}

# Run a startup case deck in a folder of its own
proc startup_case {name} {
    global root
    set folder [makeDirectory startup-$name-[clock clicks]]
    file copy [file join $root tests cases startup $name.sp] $folder
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b -o $name.log $name.sp < /dev/null 2>@1} output]
    cd $here
    if {$status || ![file isfile [file join $folder startup.data]]} {
        error "ngspice failed on $name, see [file join $folder $name.log]"
    }
    return $folder
}

# Run the post script on a folder, keeping its outputs apart
proc startup_bench {folder} {
    global root env
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root bench reference_startup.tcl] \
        > [file join $folder bench.out] 2> [file join $folder bench.err]}]
    unset env(SIGNOFF_DIR)
    array set env $saved
    set outputs [list $status]
    foreach name {bench.out bench.err} {
        set handle [open [file join $folder $name]]
        lappend outputs [string trim [read $handle]]
        close $handle
    }
    return $outputs
}

# Figures of a passing run, in their order
proc startup_figures {folder} {
    lassign [startup_bench $folder] status output errors
    if {$status} {
        error "the post script failed: $errors"
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> key value]} {
            error "the post script printed '$line'"
        }
        dict set figures $key $value
    }
    if {[lsort [dict keys $figures]] ne {end_error_pct overshoot_pct settled_us tstart_us}} {
        error "the post script printed [dict keys $figures]"
    }
    return $figures
}

# Write a file into a case folder
proc write_case {folder name text} {
    set handle [open [file join $folder $name] w]
    puts -nonewline $handle $text
    close $handle
}

test wave-6.1 {ngspice: a copy current settling 0.99 us after the ramp gives tstart_us 0.99} -body {
    set tstart [dict get [startup_figures [startup_case inside_limit]] tstart_us]
    list [near $tstart 0.99 1e-4] [expr {$tstart < 1.0}]
} -result {1 1}

test wave-6.2 {ngspice: a copy current settling 1.01 us after the ramp gives tstart_us just past 1.0} -body {
    set tstart [dict get [startup_figures [startup_case past_limit]] tstart_us]
    list [near $tstart 1.01 1e-4] [expr {$tstart > 1.0}]
} -result {1 1}

test wave-6.3 {ngspice: after an overshoot to +8% the return at 11.8 us counts} -body {
    set figures [startup_figures [startup_case reentry]]
    list [near [dict get $figures tstart_us] 1.8 1e-4] [near [dict get $figures settled_us] 11.8 1e-4] [near [dict get $figures overshoot_pct] 8.0 1e-3]
} -result {1 1 1}

test wave-6.4 {ngspice: a copy current ending 7% high prints no start-up time, only its end error} -body {
    set folder [startup_case unsettled]
    lassign [startup_bench $folder] status output errors
    set figures {}
    foreach line [split $output \n] {
        regexp {^(\w+) = (\S+)$} $line -> key value
        dict set figures $key $value
    }
    list $status [lsort [dict keys $figures]] [near [dict get $figures end_error_pct] 7.0 1e-3] \
        [llength [split $errors \n]] [string match "reference_startup: [file join $folder startup.data]: the output ends 7% from its dc value, *" $errors]
} -result {0 {end_error_pct overshoot_pct} 1 1 1}

test wave-6.4.1 {ngspice: a copy current ending 4.99% high still gets a start-up time} -body {
    set figures [startup_figures [startup_case ends_inside]]
    list [near [dict get $figures end_error_pct] 4.99 1e-3] [near [dict get $figures tstart_us] [expr {0.5 / 1.499}] 1e-3]
} -result {1 1}

test wave-6.4.2 {ngspice: a copy current ending 5.01% high gets none} -body {
    lassign [startup_bench [startup_case ends_outside]] status output errors
    list $status [string match "*tstart_us*" $output] [string match "end_error_pct = 5.010*" $output]
} -result {0 0 1}

test wave-6.5 {ngspice: a copy current settled before the ramp ends gives 0} -body {
    expr {[dict get [startup_figures [startup_case early]] tstart_us] == 0}
} -result 1

test wave-6.6 {ngspice: a peak of 2.5 times the final value during the ramp gives 150%} -body {
    set figures [startup_figures [startup_case peak]]
    list [expr {abs([dict get $figures overshoot_pct] - 150) <= 0.5}] [dict get $figures tstart_us]
} -result {1 0.000000}

test wave-6.7 {a missing startup.data prints no figure and fails} -body {
    set folder [startup_case inside_limit]
    file delete [file join $folder startup.data]
    lassign [startup_bench $folder] status output errors
    list $status $output [expr {$errors eq "reference_startup: [file join $folder startup.data]: no such file"}]
} -result {1 {} 1}

test wave-6.8 {a garbled line in startup.data prints no figure and fails} -body {
    set folder [startup_case inside_limit]
    set path [file join $folder startup.data]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    write_case $folder startup.data [join [lreplace $lines 4 4 " 4.00000000e-10  3.6000000Oe-10 "] \n]
    lassign [startup_bench $folder] status output errors
    list $status $output [expr {$errors eq "reference_startup: $path line 5: '3.6000000Oe-10' is not a finite number"}]
} -result {1 {} 1}

test wave-6.9 {an empty startup.data prints no figure and fails} -body {
    set folder [startup_case inside_limit]
    write_case $folder startup.data ""
    lassign [startup_bench $folder] status output errors
    list $status $output [expr {$errors eq "reference_startup: [file join $folder startup.data]: no data rows"}]
} -result {1 {} 1}

test wave-6.10 {a startup.txt without final_a prints no figure and fails} -body {
    set folder [startup_case inside_limit]
    write_case $folder startup.txt "ramp_end_s = 1e-05\n"
    lassign [startup_bench $folder] status output errors
    list $status $output [expr {$errors eq "reference_startup: [file join $folder startup.txt] has no final_a"}]
} -result {1 {} 1}

test wave-6.11 {a final_a of zero prints no figure and fails} -body {
    set folder [startup_case inside_limit]
    write_case $folder startup.txt "final_a = 0.00000e+00\nramp_end_s = 1e-05\n"
    lassign [startup_bench $folder] status output errors
    list $status $output [expr {$errors eq "reference_startup: [file join $folder startup.txt]: final_a is zero, so the output current has no band to settle in"}]
} -result {1 {} 1}

test wave-6.12 {a final_a given twice prints no figure and fails} -body {
    set folder [startup_case inside_limit]
    write_case $folder startup.txt "final_a = 1e-05\nramp_end_s = 1e-05\nfinal_a = 2e-05\n"
    lassign [startup_bench $folder] status output errors
    list $status $output [expr {$errors eq "reference_startup: [file join $folder startup.txt] line 3: final_a is given twice"}]
} -result {1 {} 1}

test wave-6.13 {an unknown line in startup.txt prints no figure and fails} -body {
    set folder [startup_case inside_limit]
    write_case $folder startup.txt "final_a = 1e-05\nramp_end_s = 1e-05\nband = 0.05\n"
    lassign [startup_bench $folder] status output errors
    list $status $output [string match "reference_startup: [file join $folder startup.txt] line 3: 'band = 0.05' is neither *" $errors]
} -result {1 {} 1}

test wave-6.14 {a garbled final_a prints no figure and fails} -body {
    set folder [startup_case inside_limit]
    write_case $folder startup.txt "final_a = 10u\nramp_end_s = 1e-05\n"
    lassign [startup_bench $folder] status output errors
    list $status $output [expr {$errors eq "reference_startup: [file join $folder startup.txt] line 1: final_a '10u' is not a finite number"}]
} -result {1 {} 1}

test wave-6.15 {a missing startup.txt prints no figure and fails} -body {
    set folder [startup_case inside_limit]
    file delete [file join $folder startup.txt]
    lassign [startup_bench $folder] status output errors
    list $status $output [expr {$errors eq "reference_startup: [file join $folder startup.txt]: no such file"}]
} -result {1 {} 1}

test wave-6.16 {the post script refuses to run outside sign-off} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set status [catch {exec tclsh [file join $root bench reference_startup.tcl]} output]
    array set env $saved
    list $status $output
} -result {1 {reference_startup: SIGNOFF_DIR is not set, so this bench runs only under signoff}}

cleanupTests
