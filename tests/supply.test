# Supply rejection measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases supply]

# Return every figure of a deck that must run cleanly
proc cleanFigures {name} {
    set path [file join $::cases $name.cir]
    set text [runDeck $path]
    if {[regexp -line {^.*([Ee]rror|could not|failed).*$} $text line]} {
        return -code error "$name.cir reports: $line"
    }
    deckFigures $text
}

proc decibels {ratio} {
    expr {20 * log10($ratio)}
}

# known dividers, rejection of both signs

test supply-1.1 {gain above the supply transfer} -body {
    set values [cleanFigures gain_above]
    set s21 [decibels [expr {2 * 0.5 * 4 * 45.0 / 95.0}]]
    set supply [decibels [expr {0.5 * 25.0 / 475.0}]]
    list [near [dict get $values s21_db] $s21 1e-3] \
        [near [dict get $values supply_db] $supply 1e-3] \
        [near [dict get $values vdd_rejection_db] [expr {$s21 - $supply}] 1e-3]
} -result {ok ok ok}

test supply-1.2 {gain below the supply transfer} -body {
    set values [cleanFigures gain_below]
    set s21 [decibels [expr {2 * 0.5 * 0.1 * 25.0 / 75.0}]]
    set supply [decibels [expr {0.9 * 25.0 / 75.0}]]
    list [near [dict get $values s21_db] $s21 1e-3] \
        [near [dict get $values supply_db] $supply 1e-3] \
        [near [dict get $values vdd_rejection_db] [expr {$s21 - $supply}] 1e-3] \
        [expr {[dict get $values vdd_rejection_db] < 0}]
} -result {ok ok ok 1}

# refused inputs

foreach {number name} {
    2.1 ripple_only
    2.2 swapped_runs
    2.3 one_run
    2.4 no_board
} {
    test supply-$number "$name is refused" -body {
        deckRefuses [file join $cases $name.cir] vdd_rejection_db
    } -result ok
}

file delete -force $scratch
cleanupTests
