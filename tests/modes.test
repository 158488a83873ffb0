# Mode order measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases modes]

proc case {name} {
    file join $::cases $name.cir
}

proc dbm {volts} {
    expr {10 * log10($volts * $volts / 100.0 / 1e-3)}
}

# Return the peak in V of a tone after the 1 GHz Butterworth high-pass
proc filtered {amplitude} {
    expr {$amplitude / sqrt(1 + pow(1 / 2.44, 4))}
}

# Return the time in us for a lag of tau us to enter the 2% band of its value
# 20 us after the start
proc settling {tau} {
    expr {-$tau * log(0.02 + 0.98 * exp(-20.0 / $tau))}
}

# known answers

test modes-1.1 {modes after every edge of iref, en, bypass and bypass again} -body {
    set results {}
    foreach {name mode} {start_mode 4 edge1_mode 3 edge2_mode 1 edge3_mode 2 edge4_mode 1 mode_errors 0} {
        lappend results [near [deckFigure [case rise_to_bypass] $name] $mode 0]
    }
    set results
} -result {ok ok ok ok ok ok}

test modes-1.2 {settling of a 1 us lag from each entry into amplify} -body {
    set results {}
    lappend results [near [deckFigure [case rise_to_bypass] amplify_entries] 2 0]
    lappend results [near [deckFigure [case rise_to_bypass] edge2_settle_us] [settling 1.0] 0.02]
    lappend results [near [deckFigure [case rise_to_bypass] edge4_settle_us] [settling 1.0] 0.02]
    lappend results [near [deckFigure [case rise_to_bypass] edge2_enable_us] 0 0.01]
} -result {ok ok ok ok}

test modes-1.3 {10 mV tone at rf_out after the en edge, quiet edges at the floor} -body {
    set results {}
    lappend results [near [deckFigure [case rise_to_bypass] edge2_burst_dbm] [dbm [filtered 10e-3]] 0.2]
    lappend results [near [deckFigure [case rise_to_bypass] edge1_burst_dbm] [dbm 1e-9] 0.01]
    lappend results [near [deckFigure [case rise_to_bypass] burst_dbm] [dbm [filtered 10e-3]] 0.2]
} -result {ok ok ok}

test modes-1.4 {settling counted from bias-good 40 us after iref} -body {
    set results {}
    lappend results [near [deckFigure [case iref_last] edge1_mode] 4 0]
    lappend results [near [deckFigure [case iref_last] edge2_mode] 1 0]
    lappend results [near [deckFigure [case iref_last] edge2_enable_us] 40.05 0.05]
    lappend results [near [deckFigure [case iref_last] edge2_settle_us] [settling 1.0] 0.02]
} -result {ok ok ok ok}

test modes-1.5 {a switch closed with iref off is one mode error} -body {
    set results {}
    lappend results [near [deckFigure [case switch_without_iref] edge2_mode] 2 0]
    lappend results [near [deckFigure [case switch_without_iref] edge3_mode] 2 0]
    lappend results [near [deckFigure [case switch_without_iref] mode_errors] 1 0]
} -result {ok ok ok}

# Each case has its larger burst and its slower settling at the other end of
# the order, and the bursts at different ports, so that a lost or swapped
# edge moves a figure.
foreach {number name in_first out_last tau_first tau_second} {
    2.1 first_worse 20e-3 6e-3 2.0 0.8
    2.2 last_worse 5e-3 14e-3 0.7 1.5
} {
    test modes-$number "worse edge and entry picked in $name" -body {
        set worst_burst [expr {max($in_first, $out_last)}]
        set worst_settling [expr {max([settling $tau_first], [settling $tau_second])}]
        list [near [deckFigure [case $name] edge1_burst_dbm] [dbm [filtered $in_first]] 0.2] \
            [near [deckFigure [case $name] edge4_burst_dbm] [dbm [filtered $out_last]] 0.2] \
            [near [deckFigure [case $name] burst_dbm] [dbm [filtered $worst_burst]] 0.2] \
            [near [deckFigure [case $name] edge2_settle_us] [settling $tau_first] 0.02] \
            [near [deckFigure [case $name] edge4_settle_us] [settling $tau_second] 0.02] \
            [near [deckFigure [case $name] settle_us] $worst_settling 0.02]
    } -result {ok ok ok ok ok ok}
}

# refused inputs

foreach {number name figure} {
    3.1 unsaved_switch mode_errors
    3.2 short_run mode_errors
    3.3 short_run burst_dbm
    3.4 short_window burst_dbm
    3.5 missing_window burst_dbm
    3.6 repeated_window burst_dbm
    3.7 short_wait settle_us
} {
    test modes-$number "no $figure from $name" -body {
        deckRefuses [case $name] $figure
    } -result ok
}

cleanupTests
