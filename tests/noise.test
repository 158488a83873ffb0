# Noise figure measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases noise]

proc noiseFigure {name} {
    deckFigure [file join $::cases $name.cir] nf_db
}

proc decibels {factor} {
    expr {10 * log10($factor)}
}

# known networks

test noise-1.1 {series resistor equal to the source gives F = 2} -body {
    near [noiseFigure series] [decibels 2.0] 1e-3
} -result ok

test noise-1.2 {source stays at 290 K when the circuit is at 85 C} -body {
    near [noiseFigure series_hot] [decibels [expr {1 + (85 + 273.15) / 290.0}]] 1e-3
} -result ok

test noise-1.3 {source resistance is read from R1} -body {
    near [noiseFigure source_100] [decibels 1.5] 1e-3
} -result ok

test noise-1.4 {matched 6 dB attenuator has F = 4} -body {
    near [noiseFigure attenuator] [decibels 4.0] 1e-3
} -result ok

test noise-1.5 {2.44 GHz is picked from the middle of a list} -body {
    set reactance [expr {2 * acos(-1) * 2.44e9 * 3.261372e-9}]
    set factor [expr {1 + 25.0 * 50.0 / (25.0 * 25.0 + $reactance * $reactance)}]
    near [noiseFigure shunt_list] [decibels $factor] 1e-3
} -result ok

# refused inputs

foreach {number name} {
    2.1 no_analysis
    2.2 noisy_source
    2.3 noisy_load
    2.4 off_frequency
} {
    test noise-$number "$name is refused" -body {
        deckRefuses [file join $cases $name.cir] nf_db
    } -result ok
}

file delete -force $scratch
cleanupTests
