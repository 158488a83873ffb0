# Power-up measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases powerup]

proc case {name} {
    file join $::cases $name.cir
}

# Return the settling time in us of an exponential from zero, against its
# value 20 us after the stages start
proc settling {tau} {
    expr {-$tau * log(0.02 + 0.98 * exp(-20.0 / $tau))}
}

# known answers

test powerup-1.1 {stages and bias-good counted from the start of the supply} -body {
    set results {}
    lappend results [near [deckFigure [case late_start] stages_us] 41.05 1e-3]
    lappend results [near [deckFigure [case late_start] good_us] 40.05 1e-3]
} -result {ok ok}

test powerup-1.2 {settling counted from the stages' start, not from power-up} -body {
    near [deckFigure [case late_start] settle_us] [settling 1.0] 1e-3
} -result ok

test powerup-1.3 {bias-good long before a late enable} -body {
    set results {}
    lappend results [near [deckFigure [case early_good] stages_us] 60.05 1e-3]
    lappend results [near [deckFigure [case early_good] good_us] 10.05 1e-3]
    lappend results [near [deckFigure [case early_good] settle_us] [settling 1.0] 1e-3]
} -result {ok ok ok}

test powerup-1.4 {stages that start just after the supply reaches vdd} -body {
    set results {}
    lappend results [near [deckFigure [case supply_before_start] stages_us] 41.05 1e-3]
    lappend results [near [deckFigure [case supply_before_start] settle_us] [settling 1.0] 1e-3]
} -result {ok ok}

# refused inputs

foreach {number name figure} {
    3.1 never_enabled stages_us
    3.2 never_enabled settle_us
    3.3 short_run stages_us
    3.4 short_run settle_us
    3.5 no_bias_good good_us
    3.6 supply_after_start stages_us
    3.7 supply_after_start settle_us
    3.8 no_supply_time stages_us
    3.9 no_supply_time settle_us
} {
    test powerup-$number "no $figure from $name" -body {
        deckRefuses [case $name] $figure
    } -result ok
}

cleanupTests
