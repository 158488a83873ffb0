# Compression point tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
set cases [file join $here cases compression]

# The cubic stage of cubic.inc gives 20 dB plus 20 log10(1 - 750 a^2) for an
# input tone of a = sqrt(0.4) * 10^(P/20) / 2 at an available power of P dBm.
proc cubicGain {level} {
    set a [expr {sqrt(0.4) * pow(10, $level / 20.0) / 2}]
    expr {20 + 20 * log10(1 - 750 * $a * $a)}
}
set small [cubicGain -40]
set below [expr {$small - [cubicGain -29]}]
set above [expr {$small - [cubicGain -28]}]
set p1db [expr {-29 + (1 - $below) / ($above - $below)}]

test compression-1.1 {1 dB point of a cubic stage, between the steps around it} -body {
    near [deckFigure [file join $cases plain.cir] p1db_dbm] $p1db 0.02
} -result ok

test compression-1.2 {small-signal gain from the first level} -body {
    near [deckFigure [file join $cases plain.cir] small_signal_gain_db] $small 0.01
} -result ok

test compression-1.3 {gain of one step} -body {
    near [deckFigure [file join $cases plain.cir] compression_gain_3] [cubicGain -31] 0.01
} -result ok

test compression-2.1 {a stage that never compresses} -body {
    deckRefuses [file join $cases linear.cir] p1db_dbm
} -result ok

test compression-2.2 {levels that do not rise} -body {
    deckRefuses [file join $cases falling.cir] p1db_dbm
} -result ok

test compression-2.3 {a drive that is not named vcomp} -body {
    deckRefuses [file join $cases no_source.cir] p1db_dbm
} -result ok

cleanupTests
