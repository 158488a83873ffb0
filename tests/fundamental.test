# Fundamental measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
set cases [file join $here cases fundamental]

test fundamental-1.1 {tone of 0.2 V on a 1.8 V level} -body {
    near [deckFigure [file join $cases plain.cir] tone_test] 0.2 1e-4
} -result ok

test fundamental-1.2 {second harmonic left out} -body {
    near [deckFigure [file join $cases harmonic.cir] tone_test] 0.2 1e-4
} -result ok

test fundamental-2.1 {run that stops inside the window} -body {
    deckRefuses [file join $cases short_run.cir] tone_test
} -result ok

cleanupTests
