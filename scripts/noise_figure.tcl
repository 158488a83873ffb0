# Noise figure from noise analysis

source [file join [file dirname [info script]] measure_lib.tcl]

set usage "noise_figure.tcl FILE -freq HZ -rs OHMS"

measure::main {
    set options [measure::options $argv $usage {file} {-freq -rs}]
    set frequency [measure::positive [dict get $options -freq] -freq]
    set resistance [measure::positive [dict get $options -rs] -rs]

    # read the input-referred noise
    measure::note "reading [dict get $options file]"
    set table [wrdata::read [dict get $options file]]
    set frequencies [wrdata::ascending $table]
    set inoise [wrdata::column $table inoise_spectrum]
    set density [measure::interpolate $frequencies $inoise $frequency -freq]
    if {$density <= 0} {
        error "inoise_spectrum is not positive at $frequency Hz"
    }

    # compare with the source resistor at 290 K
    set reference [expr {4 * $measure::boltzmann * 290.0 * $resistance}]
    set factor [expr {$density * $density / $reference}]
    measure::note "inoise_spectrum = $density V/sqrt(Hz) at $frequency Hz"

    # A factor below 1 is impossible with the source at 290 K, so it means
    # a wrong -rs or a bench that does not run at 290 K.
    if {$factor < 1 - 1e-5} {
        error "noise factor $factor is below 1 (check -rs and the bench temperature)"
    }

    measure::report [list \
        nf_db [expr {10 * log10($factor)}] \
        noise_factor $factor]
}
