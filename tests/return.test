# Return-to-amplify measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases return]

proc case {name} {
    file join $::cases $name.cir
}

# The stand-in's gain is 10 * (1 + v(pw1) - 0.4), both wells rest at 0.4 V, and
# its timer (1 us) releases at 0.9 V after 2 us of decay from 1.8 V

test return-1.1 {gain shift from the first well's preset} -body {
    near [deckFigure [case first_well_worst] return_shift_db] [expr {20 * log10(1.1)}] 1e-3
} -result ok

test return-1.2 {release counted from the return edge} -body {
    near [deckFigure [case first_well_worst] return_release_us] \
        [expr {0.001 + log((1.8 - 1.8 * exp(-2.0)) / 0.9)}] 0.01
} -result ok

# worst well, in both orders

test return-2.1 {first well farther from its rest} -body {
    near [deckFigure [case first_well_worst] return_error_mv] 100 0.1
} -result ok

test return-2.2 {second well farther from its rest} -body {
    near [deckFigure [case second_well_worst] return_error_mv] 150 0.1
} -result ok

test return-2.3 {gain shift follows the first well alone} -body {
    near [deckFigure [case second_well_worst] return_shift_db] [expr {20 * log10(1.05)}] 1e-3
} -result ok

# refused inputs

test return-3.1 {run that stops before the release} -body {
    deckRefuses [case short_run] return_shift_db
} -result ok

test return-3.2 {core without a preset net} -body {
    deckRefuses [case no_preset] return_error_mv
} -result ok

cleanupTests
