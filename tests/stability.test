# Stability factor tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases stability]

# Run a case that must succeed and return its figures
proc caseFigures {name} {
    puts "  simulating $name"
    set text [runDeck [file join $::cases $name]]
    if {[regexp -line {^.*([Ee]rror|could not|failed).*$} $text line]} {
        return -code error "$name reports: $line"
    }
    deckFigures $text
}

# Return mu of the T pad with S21 = s and a series reactance x (in 50 ohm) at port 2
proc padMu {x s} {
    set loss [expr {1 - $s ** 4}]
    expr {($x * $x * $loss + 4) / (abs($x) * sqrt($x * $x + 4) * $loss + 4 * $s * $s)}
}

# Return the reactance of a parallel LC
proc tankReactance {frequency inductance capacitance} {
    set omega [expr {2 * acos(-1) * $frequency}]
    expr {$omega * $inductance / (1 - $omega * $omega * $inductance * $capacitance)}
}

# Return the points of ac dec 50 10meg 20g
proc sweepPoints {} {
    set count [expr {round(50 * log10(2000))}]
    set points {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend points [expr {1e7 * 2000.0 ** (double($k) / $count)}]
    }
    return $points
}

# Return the least mu of the pad (S21 = s, 49/51 unless given) with two series
# tanks, and its frequency
proc tankMinimum {tanks {s {}}} {
    if {$s eq {}} {
        set s [expr {49.0 / 51.0}]
    }
    set least {}
    foreach frequency [sweepPoints] {
        set reactance 0.0
        foreach {inductance capacitance} $tanks {
            set reactance [expr {$reactance
                + [tankReactance $frequency $inductance $capacitance]}]
        }
        set mu [padMu [expr {$reactance / 50}] $s]
        if {$least eq {} || $mu < [lindex $least 0]} {
            set least [list $mu $frequency]
        }
    }
    return $least
}

set padPrime [expr {(51.0 / 49.0) ** 2}]

# known answers

test stability-1.1 {matched 6 dB attenuator has mu = 1/|S21|^2} -body {
    set values [caseFigures attenuator.cir]
    list [near [dict get $values mu_min] 4.0 1e-9] \
        [near [dict get $values mu_prime_min] 4.0 1e-9]
} -result {ok ok}

foreach {number name tanks} {
    1.2 worst_low.cir {26.96e-9 1.001e-9 32.73e-12 7.496e-12}
    1.3 worst_high.cir {10.86e-9 2.487e-9 81.27e-12 3.019e-12}
} {
    test stability-$number "deeper of two dips in $name" -body {
        lassign [tankMinimum $tanks] mu frequency
        set values [caseFigures $name]
        list [near [dict get $values mu_min] $mu 1e-7] \
            [near [dict get $values mu_min_freq] $frequency [expr {1e-6 * $frequency}]] \
            [near [dict get $values mu_prime_min] $padPrime 1e-7]
    } -result {ok ok ok}
}

# At 10 MHz the 0.1 fF input capacitor leaves 1 - |S11|^2 near 1e-11, and
# mu formed from S11 alone reads about 1e-5 under 1 there.
test stability-1.4 {blocked ports read mu just above 1} -body {
    set x [expr {1 / (2 * acos(-1) * 1e7 * 1e-12 * 50)}]
    set values [caseFigures blocked.cir]
    list [expr {[dict get $values mu_min] > 1}] \
        [near [dict get $values mu_min] [padMu $x [expr {49.0 / 51.0}]] 1e-7] \
        [near [dict get $values mu_min_freq] 1e7 1] \
        [near [dict get $values mu_prime_min] 1.0 1e-9]
} -result {1 ok ok ok}

# missing or garbled runs

foreach {number name} {
    2.1 no_analysis.cir
    2.2 one_run.cir
    2.3 undriven.cir
    2.4 missing_port.cir
    2.5 short_band.cir
} {
    test stability-$number "$name is refused" -body {
        puts "  simulating $name"
        deckRefuses [file join $cases $name] mu_min
    } -result ok
}

# two copies measured by prefix

set heavyTanks {10.86e-9 2.487e-9 81.27e-12 3.019e-12}
set lightTanks {26.96e-9 1.001e-9 32.73e-12 7.496e-12}

foreach {number name first second} {
    3.1 two_copies.cir floating tied
    3.2 two_copies_swapped.cir tied floating
} {
    test stability-$number "each prefix reads its own pad in $name" -body {
        lassign [tankMinimum $heavyTanks 0.5] heavyMu heavyFrequency
        lassign [tankMinimum $lightTanks] lightMu lightFrequency
        set values [caseFigures $name]
        list [near [dict get $values ${first}_mu_min] $heavyMu 1e-7] \
            [near [dict get $values ${first}_mu_min_freq] $heavyFrequency \
                [expr {1e-6 * $heavyFrequency}]] \
            [near [dict get $values ${first}_mu_prime_min] 4.0 1e-7] \
            [near [dict get $values ${second}_mu_min] $lightMu 1e-7] \
            [near [dict get $values ${second}_mu_min_freq] $lightFrequency \
                [expr {1e-6 * $lightFrequency}]] \
            [near [dict get $values ${second}_mu_prime_min] $padPrime 1e-7] \
            [dict exists $values mu_min]
    } -result {ok ok ok ok ok ok 0}
}

test stability-3.3 {undriven tied copy is refused and the floating copy kept} -body {
    puts "  simulating two_copies_tied_undriven.cir"
    set text [runDeck [file join $cases two_copies_tied_undriven.cir]]
    set values [deckFigures $text]
    lassign [tankMinimum $heavyTanks 0.5] heavyMu
    list [near [dict get $values floating_mu_min] $heavyMu 1e-7] \
        [dict exists $values tied_mu_min] \
        [dict exists $values tied_mu_prime_min] \
        [regexp {Error: stability needs} $text]
} -result {ok 0 0 1}

file delete -force $scratch
cleanupTests
