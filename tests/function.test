# Tone gain tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases function]

proc case {name} {
    file join $::cases $name.cir
}

# known answers

test function-1.1 {divider of one tenth} -body {
    near [deckFigure [case divider] gain_db] [expr {20 * log10(0.2)}] 0.01
} -result ok

test function-1.2 {amplifier of five} -body {
    near [deckFigure [case amplifier] gain_db] 20.0 0.01
} -result ok

test function-1.3 {offset and second harmonic leave the gain alone} -body {
    near [deckFigure [case offset_harmonic] gain_db] 20.0 0.01
} -result ok

# refused inputs

foreach {number name} {2.1 late_tone 2.2 off_frequency 2.3 missing_output 2.4 short_run} {
    test function-$number "no gain from $name" -body {
        deckRefuses [case $name] gain_db
    } -result ok
}

cleanupTests
