# Package band and bond tolerance tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases package]

# Run a case that must succeed and return its figures
proc caseFigures {name} {
    puts "  simulating $name"
    set text [runDeck [file join $::cases $name]]
    if {[regexp -line {^.*([Ee]rror|could not|failed).*$} $text line]} {
        return -code error "$name reports: $line"
    }
    deckFigures $text
}

# Return ok when a case reports an error and prints none of the names
proc caseRefuses {name names} {
    puts "  simulating $name"
    set text [runDeck [file join $::cases $name]]
    set values [deckFigures $text]
    foreach figure $names {
        if {[dict exists $values $figure]} {
            return "$name printed $figure = [dict get $values $figure]"
        }
    }
    if {![regexp {[Ee]rror} $text]} {
        return "$name printed no error"
    }
    return ok
}

# complex arithmetic on {real imaginary} pairs

proc plus {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc minus {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

proc magnitude {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc decibels {a} {
    expr {20 * log10([magnitude $a])}
}

# Return the impedance of {r R}, {l L}, {c C}, {series part ...} or {parallel part ...}
proc impedance {part frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set values [lassign $part kind]
    switch -- $kind {
        r {return [list [expr {double([lindex $values 0])}] 0.0]}
        l {return [list 0.0 [expr {$omega * [lindex $values 0]}]]}
        c {return [list 0.0 [expr {-1 / ($omega * [lindex $values 0])}]]}
        series {
            set sum {0.0 0.0}
            foreach inner $values {
                set sum [plus $sum [impedance $inner $frequency]]
            }
            return $sum
        }
        parallel {
            set admittance {0.0 0.0}
            foreach inner $values {
                set admittance [plus $admittance [over {1.0 0.0} [impedance $inner $frequency]]]
            }
            return [over {1.0 0.0} $admittance]
        }
    }
    return -code error "unknown part $kind"
}

# Return S11, S21, S12 and S22 in 50 ohm of a ladder of {series part} and {shunt part}
proc scattering {ladder frequency} {
    set a {1.0 0.0}
    set b {0.0 0.0}
    set c {0.0 0.0}
    set d {1.0 0.0}
    foreach {placement part} $ladder {
        set z [impedance $part $frequency]
        if {$placement eq "series"} {
            set b [plus $b [times $a $z]]
            set d [plus $d [times $c $z]]
        } else {
            set y [over {1.0 0.0} $z]
            set a [plus $a [times $b $y]]
            set c [plus $c [times $d $y]]
        }
    }
    set b [over $b {50.0 0.0}]
    set c [times $c {50.0 0.0}]
    set sum [plus [plus $a $b] [plus $c $d]]
    set s11 [over [minus [plus $a $b] [plus $c $d]] $sum]
    set s22 [over [minus [plus $d $b] [plus $c $a]] $sum]
    set s21 [over {2.0 0.0} $sum]
    list $s11 $s21 $s21 $s22
}

proc rollett {s} {
    lassign $s s11 s21 s12 s22
    set delta [minus [times $s11 $s22] [times $s12 $s21]]
    expr {(1 - [magnitude $s11] ** 2 - [magnitude $s22] ** 2 + [magnitude $delta] ** 2)
        / (2 * [magnitude [times $s12 $s21]])}
}

# Return the points of ac lin 31 2.3g 2.6g
proc sweepPoints {} {
    set points {}
    for {set k 0} {$k <= 30} {incr k} {
        lappend points [expr {2.3e9 + 1e7 * $k}]
    }
    return $points
}

proc inBand {frequency} {
    expr {$frequency >= 2.40e9 * (1 - 1e-9) && $frequency <= 2.48e9 * (1 + 1e-9)}
}

# Return the band figures of a ladder, each with its frequency
proc bandFigures {ladder} {
    set figures [dict create]
    foreach frequency [sweepPoints] {
        set s [scattering $ladder $frequency]
        set k [rollett $s]
        if {![dict exists $figures k] || $k < [lindex [dict get $figures k] 0]} {
            dict set figures k [list $k $frequency]
        }
        if {![inBand $frequency]} {
            continue
        }
        foreach {name index sign} {s11 0 1 s21 1 -1 s22 3 1} {
            set value [decibels [lindex $s $index]]
            if {![dict exists $figures $name]
                    || $sign * $value > $sign * [lindex [dict get $figures $name] 0]} {
                dict set figures $name [list $value $frequency]
            }
        }
    }
    return $figures
}

# Return the greatest in-band S11 in dB of a ladder and its frequency
proc worstMatch {ladder} {
    set worst {}
    foreach frequency [sweepPoints] {
        if {![inBand $frequency]} {
            continue
        }
        set value [decibels [lindex [scattering $ladder $frequency] 0]]
        if {$worst eq {} || $value > [lindex $worst 0]} {
            set worst [list $value $frequency]
        }
    }
    return $worst
}

# element values of the band cases
set bandLadders {
    band_high_edge.cir {
        series {series {l 10e-9} {c 0.4325e-12}}
        series {parallel {r 20} {series {l 5e-9} {c 0.9173e-12}}}
        shunt {r 100}
        series {r 30}
    }
    band_low_edge.cir {
        series {series {l 10e-9} {c 0.4152e-12}}
        series {parallel {r 25} {series {l 5e-9} {c 0.8439e-12}}}
        shunt {r 80}
        series {r 40}
    }
    band_centre.cir {
        series {parallel {l 0.5e-9} {c 8.488e-12}}
        series {parallel {r 30} {series {l 10e-9} {c 0.3865e-12}}}
        shunt {r 150}
        series {r 15}
    }
}

# band figures with known answers

foreach {number name kFrequency s11Frequency} {
    1.1 band_high_edge.cir 2.35e9 2.48e9
    1.2 band_low_edge.cir 2.45e9 2.40e9
    1.3 band_centre.cir 2.56e9 2.44e9
} {
    test package-$number "band figures of $name" -body {
        set expected [bandFigures [dict get $bandLadders $name]]
        set values [caseFigures $name]

        # check that the case still places its extremes where its title says
        set placed [list [near [lindex [dict get $expected k] 1] $kFrequency 1] \
            [near [lindex [dict get $expected s11] 1] $s11Frequency 1]]

        concat $placed [list \
            [near [dict get $values k_min_band] [lindex [dict get $expected k] 0] 1e-7] \
            [near [dict get $values s11_max_db] [lindex [dict get $expected s11] 0] 1e-6] \
            [near [dict get $values s21_min_db] [lindex [dict get $expected s21] 0] 1e-6] \
            [near [dict get $values s22_max_db] [lindex [dict get $expected s22] 0] 1e-6]]
    } -result {ok ok ok ok ok ok}
}

# The edge cases match worse outside the band than inside it, so a figure
# taken over the whole sweep would differ from the band figure.
foreach {number name outside} {
    1.4 band_high_edge.cir 2.6e9
    1.5 band_low_edge.cir 2.3e9
} {
    test package-$number "$name is worse outside the band" -body {
        set ladder [dict get $bandLadders $name]
        set expected [bandFigures $ladder]
        set s [scattering $ladder $outside]
        list [expr {[decibels [lindex $s 0]] > [lindex [dict get $expected s11] 0] + 1}] \
            [expr {[decibels [lindex $s 1]] < [lindex [dict get $expected s21] 0] - 0.1}]
    } -result {1 1}
}

# refused band runs

foreach {number name} {
    2.1 band_two_grids.cir
    2.2 band_low_sweep.cir
    2.3 band_high_sweep.cir
    2.4 band_coarse.cir
    2.5 band_port1_twice.cir
    2.6 band_forward_both.cir
    2.7 band_reverse_both.cir
    2.8 band_swapped_runs.cir
    2.9 band_no_analysis.cir
    2.10 band_missing_port.cir
} {
    test package-$number "$name is refused" -body {
        caseRefuses $name {k_min_band s11_max_db s21_min_db s22_max_db}
    } -result ok
}

# element values of the bond cases, with BOND for the varied inductance
set bondLadders {
    bond_short_worse.cir {
        series {series {l BOND} {c 8.509e-12}}
        series {r 10}
        shunt {r 100}
        series {r 30}
    }
    bond_long_worse.cir {
        series {parallel {r 100} {l BOND} {c 7.091e-12}}
        series {r 10}
        shunt {r 100}
        series {r 30}
    }
    bond_nominal_worst.cir {
        series {parallel {r 100} {l BOND} {c 8.371e-12}}
        series {r 10}
        shunt {r 100}
        series {r 30}
    }
}

# bond tolerance with known answers

foreach {number name nominal short long worst frequency} {
    3.1 bond_short_worse.cir 0.5e-9 0.2e-9 0.6e-9 short 2.40e9
    3.2 bond_long_worse.cir 0.5e-9 0.4e-9 0.6e-9 long 2.44e9
    3.3 bond_nominal_worst.cir 0.5e-9 0.42e-9 0.55e-9 nominal 2.46e9
} {
    test package-$number "worst S11 over the bond runs of $name" -body {
        set runs {}
        foreach run {nominal short long} {
            set ladder [string map [list BOND [set $run]] [dict get $bondLadders $name]]
            lappend runs [list $run {*}[worstMatch $ladder]]
        }
        lassign [lrange $runs 1 2] shortRun longRun
        set bond [lindex [lsort -real -decreasing -index 1 $runs] 0]
        set values [caseFigures $name]

        # check that the case still picks the run and point its title says
        set placed [list [string equal [lindex $bond 0] $worst] \
            [near [lindex $bond 2] $frequency 1]]

        concat $placed [list \
            [near [dict get $values s11_short_db] [lindex $shortRun 1] 1e-6] \
            [near [dict get $values s11_long_db] [lindex $longRun 1] 1e-6] \
            [near [dict get $values s11_bond_max_db] [lindex $bond 1] 1e-6]]
    } -result {1 ok ok ok ok}
}

# refused bond runs

foreach {number name} {
    4.1 bond_two_grids.cir
    4.2 bond_shifted_sweep.cir
    4.3 bond_shifted_nominal.cir
    4.4 bond_reverse_drive.cir
    4.5 bond_nominal_reverse.cir
    4.6 bond_short_doubled.cir
    4.7 bond_coarse.cir
    4.8 bond_above_band.cir
    4.9 bond_both_ports.cir
    4.10 bond_missing_run.cir
    4.11 bond_unnamed_short.cir
} {
    test package-$number "$name is refused" -body {
        caseRefuses $name {s11_short_db s11_long_db s11_bond_max_db}
    } -result ok
}

# bond tolerance under a prefix, as the package bench runs it for each RF bond

test package-3.4 "a prefixed tolerance prints the figures of the plain one under its prefix" -body {
    set plain [caseFigures bond_short_worse.cir]
    set prefixed [caseFigures bond_prefixed.cir]
    set results {}
    foreach figure {s11_short_db s11_long_db s11_bond_max_db} {
        lappend results [near [dict get $prefixed rf_$figure] [dict get $plain $figure] 1e-9]
    }
    lappend results [dict exists $prefixed s11_bond_max_db]
} -result {ok ok ok 0}

# least and greatest over the RF bonds

test package-5.1 "least and greatest of figures in three plots, both orders" -body {
    set values [caseFigures extreme_orders.cir]
    list [near [dict get $values least_forward] -8.5 1e-9] \
        [near [dict get $values least_reverse] -8.5 1e-9] \
        [near [dict get $values greatest_forward] 1.02 1e-9] \
        [near [dict get $values greatest_reverse] 1.02 1e-9]
} -result {ok ok ok ok}

foreach {number name figure} {
    5.2 extreme_missing.cir least_value
    5.3 extreme_kind.cir extreme_value
    5.4 extreme_single.cir least_value
    5.5 extreme_vector.cir least_value
} {
    test package-$number "$name is refused" -body {
        caseRefuses $name [list $figure]
    } -result ok
}

file delete -force $scratch
cleanupTests
