# Two-tone intercept tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
set cases [file join $here cases twotone]

# A cubic stage 10 * v - 1e4 * v^3 driven by two tones of 5.625 mV at its
# input gives each tone 10 * A - (9/4) * 1e4 * A^3 and each product
# (3/4) * 1e4 * A^3 at its output.
set amplitude 5.625e-3
set tone [expr {10 * $amplitude - 2.25e4 * pow($amplitude, 3)}]
set product [expr {0.75e4 * pow($amplitude, 3)}]
proc dbm {volts} {
    expr {10 * log10($volts * $volts / 100.0 / 1e-3)}
}
set iip3 [expr {-35 + ([dbm $tone] - [dbm $product]) / 2}]

test twotone-1.1 {intercept of a cubic stage} -body {
    near [deckFigure [file join $cases plain.cir] iip3_dbm] $iip3 0.05
} -result ok

test twotone-1.2 {gain from the tone power} -body {
    near [deckFigure [file join $cases plain.cir] gain_db] [expr {[dbm $tone] + 35}] 0.05
} -result ok

# A 2 mV spur in quadrature lifts one product to hypot(product, 2 mV)
set spurred [expr {-35 + ([dbm $tone] - [dbm [expr {hypot($product, 2e-3)}]]) / 2}]
foreach {number file} {2.1 low_spur.cir 2.2 high_spur.cir} {
    test twotone-$number "worse side sets the intercept in $file" -body {
        near [deckFigure [file join $cases $file] iip3_dbm] $spurred 0.05
    } -result ok
}

# The same stage at ten times the drive, where the bench names its level
set strong [expr {10 * $amplitude}]
set strongTone [expr {10 * $strong - 2.25e4 * pow($strong, 3)}]
set strongProduct [expr {0.75e4 * pow($strong, 3)}]
test twotone-1.3 {intercept at a drive level that the deck sets} -body {
    near [deckFigure [file join $cases level.cir] iip3_dbm] \
        [expr {-15 + ([dbm $strongTone] - [dbm $strongProduct]) / 2}] 0.05
} -result ok

test twotone-3.1 {run that stops inside the window} -body {
    deckRefuses [file join $cases short_run.cir] iip3_dbm
} -result ok

cleanupTests
