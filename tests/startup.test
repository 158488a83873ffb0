# Start-up settling tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases startup]

proc case {name} {
    file join $::cases $name.cir
}

# Return the settling time in us of an exponential from zero, against its
# value 20 us after enable
proc settling {tau} {
    expr {-$tau * log(0.02 + 0.98 * exp(-20.0 / $tau))}
}

# known answers

test startup-1.1 {exponential settles after tau*ln(50), counted from enable} -body {
    near [deckFigure [case slowest_first] settle_us] [settling 1.0] 1e-3
} -result ok

test startup-1.2 {slowest column last, with a negative stage current} -body {
    near [deckFigure [case slowest_last] settle_us] [settling 1.2] 1e-3
} -result ok

test startup-1.4 {edge that the deck sets, counted from that edge} -body {
    near [deckFigure [case late_edge] settle_us] [settling 1.0] 1e-3
} -result ok

test startup-1.3 {supply current in mA, positive into the board} -body {
    near [deckFigure [case slowest_first] idd_ma] 5.0 1e-4
} -result ok

# Every column leaves its band for the last time on the excursion side, each
# at its own time, so that a lost band edge in any column moves a figure.
foreach {number name exits} {
    2.1 overshoot {2.98e-6 2.48e-6 2.28e-6}
    2.2 undershoot {2.28e-6 2.48e-6 2.98e-6}
} {
    test startup-$number "last excursion of each column in $name" -body {
        set results {}
        foreach column {stage1 stage2 supply} exit $exits {
            lappend results [near [deckFigure [case $name] ${column}_settled] $exit 1e-10]
        }
        lappend results [near [deckFigure [case $name] settle_us] 2.48 1e-4]
    } -result {ok ok ok ok}
}

# refused inputs

foreach {number name} {3.1 missing_coil 3.2 zero_current 3.3 flat_current 3.4 short_run} {
    test startup-$number "no settling time from $name" -body {
        deckRefuses [case $name] settle_us
    } -result ok
}

test startup-3.5 {no supply current from a short run} -body {
    deckRefuses [case short_run] idd_ma
} -result ok

cleanupTests
