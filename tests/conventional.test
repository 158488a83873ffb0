# Conventional tie isolation measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases conventional]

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

# known dividers in both orders

foreach {number name floating tied} {
    1.1 tied_worse 0.1 0.5
    1.2 tied_better 0.5 0.1
} {
    test conventional-$number "transfers and their difference in $name" -body {
        set values [cleanFigures $name]
        list [near [dict get $values floating_supply_db] [decibels $floating] 1e-3] \
            [near [dict get $values tied_supply_db] [decibels $tied] 1e-3] \
            [near [dict get $values isolation_gain_db] [decibels [expr {$tied / $floating}]] 1e-3]
    } -result {ok ok ok}
}

# refused inputs

foreach {number name} {
    2.1 no_ac
    2.2 no_tied_output
    2.3 tied_unstable
    2.4 floating_unstable
    2.5 no_stability
    2.6 no_tied_mu
} {
    test conventional-$number "$name is refused" -body {
        deckRefuses [file join $cases $name.cir] isolation_gain_db
    } -result ok
}

# Figures left in the ripple run must not stand in for an unnamed stability plot
test conventional-2.7 "no_stability_current is refused" -body {
    deckRefuses [file join $cases no_stability_current.cir] isolation_gain_db
} -result ok

file delete -force $scratch
cleanupTests
