# Wake-up measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
set cases [file join $here cases wake]

proc case {name} {
    file join $::cases $name.cir
}

# Return the time in us for an RC well driven by a 0.1 us ramp to enter the
# band 0.1 V from its final 0.5 V, counted from the start of the ramp
proc entry {tau} {
    set ramp 0.1
    expr {$tau * log(($tau / $ramp) * (exp($ramp / $tau) - 1.0) / 0.2)}
}

# known answers

test wake-1.1 {exponential well enters its band after tau ln 5} -body {
    near [deckFigure [case first_worse] wake_us] [entry 20.0] 0.02
} -result ok

test wake-1.2 {well wakes again after the dropout} -body {
    near [deckFigure [case first_worse] rewake_us] [entry 20.0] 0.02
} -result ok

test wake-1.3 {sleep current in uA, positive into the board} -body {
    near [deckFigure [case first_worse] sleep_ua] 0.4 1e-4
} -result ok

test wake-1.4 {bias-good delays from iref on and the fall from iref off} -body {
    set results {}
    lappend results [near [deckFigure [case first_worse] bg_delay1_us] 40.0005 1e-3]
    lappend results [near [deckFigure [case first_worse] bg_delay2_us] 45.0005 1e-3]
    lappend results [near [deckFigure [case first_worse] bg_fall_ns] 50.5 0.1]
} -result {ok ok ok}

test wake-1.6 {time to gain, the supply within 2% of 5 mA on a 0.1 us ramp} -body {
    near [deckFigure [case first_worse] gain_us] 0.098 1e-4
} -result ok

test wake-1.5 {a well that never leaves its band wakes at once} -body {
    set results {}
    lappend results [near [deckFigure [case in_band] wake_us] 0 1e-6]
    lappend results [near [deckFigure [case in_band] rewake_us] 0 1e-6]
} -result {ok ok}

# Each case has one release with the larger error, in pw1 or in pw2 and
# above or below the .op, so that a lost sign or a swapped release moves it.
foreach {number name first second worst} {
    2.1 first_worse 60 30 60
    2.2 second_worse 20 80 80
} {
    test wake-$number "worse release picked in $name" -body {
        set results {}
        lappend results [near [deckFigure [case $name] preset_error1_mv] $first 0.01]
        lappend results [near [deckFigure [case $name] preset_error2_mv] $second 0.01]
        lappend results [near [deckFigure [case $name] preset_error_mv] $worst 0.01]
    } -result {ok ok ok}
}

# refused inputs

test wake-3.4 {no time to gain from a supply current that never moves} -body {
    deckRefuses [case no_gain] gain_us
} -result ok

test wake-3.1 {no wake-up time from a well outside its band at the dropout} -body {
    deckRefuses [case slow_well] wake_us
} -result ok

test wake-3.2 {no preset error with a well missing} -body {
    deckRefuses [case missing_well] preset_error_mv
} -result ok

test wake-3.3 {no preset error from a run that ends before the second release} -body {
    deckRefuses [case short_run] preset_error_mv
} -result ok

cleanupTests
