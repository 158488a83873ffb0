# Supply kick ring-down tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases kick]

proc ratio {name} {
    puts "  simulating $name"
    deckFigure [file join $::cases $name] decay_ratio
}

proc relative {actual expected tolerance} {
    near [expr {$actual / $expected}] 1.0 $tolerance
}

# known rings

# The rings are 1 GHz sines from the kick start at 10 ns. The damped one
# peaks 1.25 ns and 40.25 ns after it, first in each window, and the growing
# one 5.75 ns and 49.75 ns after it, last in each window.
test kick-1.1 {damped ring decays by exp(-39/tau)} -body {
    relative [ratio damped.cir] [expr {exp(-39.0 / 10.0)}] 0.01
} -result ok

test kick-1.2 {growing negative ring, larger excursion last} -body {
    relative [ratio growing.cir] [expr {exp(44.0 / 20.0)}] 0.01
} -result ok

test kick-1.3 {undamped ring keeps its amplitude} -body {
    near [ratio undamped.cir] 1.0 1e-3
} -result ok

test kick-1.4 {damped ring on the node that the bench names} -body {
    relative [ratio named_node.cir] [expr {exp(-39.0 / 10.0)}] 0.01
} -result ok

# missing or garbled runs

foreach {number name} {
    2.1 missing_node.cir
    2.2 short_run.cir
    2.3 flat.cir
    2.4 named_node_missing.cir
} {
    test kick-$number "$name is refused" -body {
        puts "  simulating $name"
        deckRefuses [file join $cases $name] decay_ratio
    } -result ok
}

file delete -force $scratch
cleanupTests
