# Forced-well sweep tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
set cases [file join $here cases wellsweep]

# Each well leaks to 0.4 V through 100 or 200 Mohm, so the current into it is
# (V - 0.4) / R, in nA.
foreach {number name expected} {
    1.1 pw1_na_at_0mv -4.0
    1.2 pw1_na_at_700mv 3.0
    1.3 pw2_na_at_0mv -2.0
    1.4 pw2_na_at_600mv 1.0
} {
    test wellsweep-$number "$name of resistive wells" -body {
        near [deckFigure [file join $cases leaky_wells.cir] $name] $expected 1e-3
    } -result ok
}

# The stand-in's gain is 10 * (1 + v(pw1) - 0.4) into the half of the drive
# that reaches rf_in, so S21 is 20*log10(10 * (0.6 + v)) with the well at v.
foreach {number name volts} {
    1.5 s21_db_at_0mv 0.0
    1.6 s21_db_at_300mv 0.3
    1.7 s21_db_at_600mv 0.6
} {
    test wellsweep-$number "$name of the stand-in" -body {
        near [deckFigure [file join $cases leaky_wells.cir] $name] \
            [expr {20 * log10(10 * (0.6 + $volts))}] 1e-4
    } -result ok
}

test wellsweep-2.2 {missing forcing source gives no S21} -body {
    deckRefuses [file join $cases one_force.cir] s21_db_at_300mv
} -result ok

test wellsweep-2.1 {missing forcing source gives no second sweep} -body {
    deckRefuses [file join $cases one_force.cir] pw2_na_at_0mv
} -result ok

cleanupTests
