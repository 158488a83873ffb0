# Mode-edge burst tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
configure {*}$argv

set cases [file join $here cases burst]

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

# A ramp of slope k through the high-pass peaks at k * exp(-pi/4) / w0
set step [expr {10e-3 / 20e-9 * exp(-acos(-1) / 4) / (2 * acos(-1) * 1e9)}]

# known answers

test burst-1.1 {10 mV tone at rf_out after the rise edge} -body {
    near [deckFigure [case tone] burst_dbm] [dbm [filtered 10e-3]] 0.2
} -result ok

test burst-1.2 {slow step at rf_in through the high-pass} -body {
    near [deckFigure [case step] burst_dbm] [dbm $step] 0.2
} -result ok

test burst-1.3 {slow step at least 30 dB under the tone} -body {
    set margin [expr {[deckFigure [case tone] burst_dbm] - [deckFigure [case step] burst_dbm]}]
    expr {$margin >= 30 ? "ok" : "step only $margin dB under the tone"}
} -result ok

# Every port and edge carries its own level, so that a swapped or lost one
# moves a figure.
foreach {number name rise fall} {
    2.1 input_first 20e-3 8e-3
    2.2 output_first 12e-3 25e-3
} {
    test burst-$number "worse port and edge in $name" -body {
        set worst [expr {max($rise, $fall)}]
        list [near [deckFigure [case $name] burst_rise_dbm] [dbm [filtered $rise]] 0.2] \
            [near [deckFigure [case $name] burst_fall_dbm] [dbm [filtered $fall]] 0.2] \
            [near [deckFigure [case $name] burst_dbm] [dbm [filtered $worst]] 0.2]
    } -result {ok ok ok}
}

test burst-2.3 {tone 200 ns after the rise edge left out} -body {
    near [deckFigure [case late_tone] burst_dbm] [dbm [filtered 1e-3]] 0.2
} -result ok

test burst-2.4 {a window that the deck widens takes the late tone} -body {
    near [deckFigure [case wide_window] burst_dbm] [dbm [filtered 1e-2]] 0.2
} -result ok

# refused inputs

foreach {number name} {
    3.1 short_run
    3.2 no_fall
    3.3 late_start
    3.4 unsaved_output
} {
    test burst-$number "no burst from $name" -body {
        deckRefuses [case $name] burst_dbm
    } -result ok
}

cleanupTests
