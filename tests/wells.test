# Well measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
set cases [file join $here cases wells]

# Gain 10 * (1 + v(pw1) - 0.4) at 0.4 V and at the 0.5 V preset
set s21_op [expr {20 * log10(10.0)}]
set s21_release [expr {20 * log10(11.0)}]

# The open switch and the free forcing path each leak 1e-4 of the well's own
# conductance, so the wells sit within 0.1 mV of their rest potential.
test wells-1.1 {wells sit at their rest potential} -body {
    near [deckFigure [file join $cases first_well_worst.cir] vpw1] 0.4 1e-4
} -result ok

test wells-1.2 {S21 at the .op follows the stand-in gain} -body {
    near [deckFigure [file join $cases first_well_worst.cir] s21_op_db] $s21_op 1e-3
} -result ok

test wells-1.3 {release potential is the preset} -body {
    near [deckFigure [file join $cases first_well_worst.cir] vpw1_release] 0.5 2e-3
} -result ok

test wells-1.4 {shift between the preset and the .op} -body {
    near [deckFigure [file join $cases first_well_worst.cir] s21_shift_db] \
        [expr {$s21_release - $s21_op}] 0.02
} -result ok

test wells-1.5 {slope of the forced well is the leak conductance} -body {
    near [deckFigure [file join $cases first_well_worst.cir] slope_pw2] 1e-10 1e-13
} -result ok

# gmin ratio is 1e-17 * 13 over the smaller leak conductance, 1e-11 S
foreach {number file} {2.1 first_well_worst.cir 2.2 second_well_worst.cir} {
    test wells-$number "least leaking well sets the gmin ratio in $file" -body {
        near [deckFigure [file join $cases $file] gmin_ratio] 1.3e-5 1e-8
    } -result ok
}

test wells-2.3 {forcing at the .op reproduces the free S21} -body {
    near [deckFigure [file join $cases first_well_worst.cir] forcing_error_db] 0 1e-4
} -result ok

test wells-3.1 {missing preset net gives no shift} -body {
    deckRefuses [file join $cases no_preset.cir] s21_shift_db
} -result ok

cleanupTests
