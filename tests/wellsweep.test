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

test wellsweep-2.1 {missing forcing source gives no second sweep} -body {
    deckRefuses [file join $cases one_force.cir] pw2_na_at_0mv
} -result ok

cleanupTests
