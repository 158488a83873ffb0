# Two-tone product measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
set cases [file join $here cases products]

test products-1.1 {tones on a 1.8 V level} -body {
    list [near [deckFigure [file join $cases plain.cir] tone_low] 0.2 1e-5] \
        [near [deckFigure [file join $cases plain.cir] tone_high] 0.19 1e-5]
} -result {ok ok}

test products-1.2 {products below and above the tones} -body {
    list [near [deckFigure [file join $cases plain.cir] product_low] 2e-3 1e-5] \
        [near [deckFigure [file join $cases plain.cir] product_high] 1e-3 1e-5]
} -result {ok ok}

test products-1.3 {products swapped} -body {
    list [near [deckFigure [file join $cases swapped.cir] product_low] 1e-3 1e-5] \
        [near [deckFigure [file join $cases swapped.cir] product_high] 2e-3 1e-5]
} -result {ok ok}

test products-2.1 {run that stops inside the window} -body {
    deckRefuses [file join $cases short_run.cir] product_low
} -result ok

cleanupTests
