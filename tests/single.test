# Single tone measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
set cases [file join $here cases single]

# 0.5 V peak across 50 ohm is 2.5 mW, so -10 dBm available gives this gain
set gain [expr {10 * log10(2.5) + 10}]

test single-1.1 {gain of a known tone} -body {
    near [deckFigure [file join $cases plain.cir] single_gain_db] $gain 0.01
} -result ok

test single-1.2 {mean supply current} -body {
    near [deckFigure [file join $cases plain.cir] single_supply_ma] 2 1e-6
} -result ok

test single-1.3 {peak of a voltage that swings below zero} -body {
    near [deckFigure [file join $cases plain.cir] peak_dev_b] 1.2 1e-3
} -result ok

test single-1.4 {largest peak, the larger named second} -body {
    near [deckFigure [file join $cases plain.cir] single_peak_v] 1.2 1e-3
} -result ok

test single-1.5 {largest peak, the larger named first} -body {
    near [deckFigure [file join $cases swapped.cir] single_peak_v] 1.2 1e-3
} -result ok

test single-2.1 {a window past the end of the run} -body {
    deckRefuses [file join $cases late.cir] single_gain_db
} -result ok

test single-2.2 {no tone in the load} -body {
    deckRefuses [file join $cases no_tone.cir] single_gain_db
} -result ok

test single-2.3 {no device voltage named} -body {
    deckRefuses [file join $cases no_voltages.cir] single_peak_v
} -result ok

test single-2.4 {a device voltage that holds no vector} -body {
    deckRefuses [file join $cases unknown_voltage.cir] single_peak_v
} -result ok

cleanupTests
