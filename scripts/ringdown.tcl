# Supply ring-down after a current kick

source [file join [file dirname [info script]] measure_lib.tcl]

set usage "ringdown.tcl FILE -column NAME -kick SECONDS\
    -early {START STOP} -late {START STOP}"

# Return the samples of one window, failing when it holds none
proc windowSamples {times values kick offsets what} {
    lassign $offsets first last
    set low [expr {$kick + $first}]
    set high [expr {$kick + $last}]
    lassign [measure::window $times $values $low $high $what] \
        windowTimes windowValues inside
    if {$inside == 0} {
        error "the $what window ($low to $high s) holds no samples"
    }
    list $windowTimes $windowValues
}

proc peakDeviation {values baseline} {
    set peak 0.0
    foreach value $values {
        set deviation [expr {abs($value - $baseline)}]
        if {$deviation > $peak} {
            set peak $deviation
        }
    }
    return $peak
}

measure::main {
    set options [measure::options $argv $usage {file} \
        {-column -kick -early -late}]
    set kick [measure::number [dict get $options -kick] -kick]
    set early [measure::interval [dict get $options -early] -early]
    set late [measure::interval [dict get $options -late] -late]

    # read the supply
    measure::note "reading [dict get $options file]"
    set table [wrdata::read [dict get $options file]]
    set times [wrdata::ascending $table]
    set values [wrdata::column $table [dict get $options -column]]
    lassign [windowSamples $times $values $kick $early early] \
        earlyTimes earlyValues
    lassign [windowSamples $times $values $kick $late late] \
        lateTimes lateValues

    # average the late window over time
    set area 0.0
    foreach t0 [lrange $lateTimes 0 end-1] t1 [lrange $lateTimes 1 end] \
            v0 [lrange $lateValues 0 end-1] v1 [lrange $lateValues 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    set baseline [expr {$area / ([lindex $lateTimes end] - [lindex $lateTimes 0])}]

    # compare the peaks
    set earlyPeak [peakDeviation $earlyValues $baseline]
    set latePeak [peakDeviation $lateValues $baseline]
    measure::note "baseline $baseline, early peak $earlyPeak, late peak $latePeak"
    # Rounding in the time average leaves a residue on a flat supply, so a
    # peak below 1e-9 of the baseline counts as no ring at all.
    if {$earlyPeak <= 1e-9 * abs($baseline)} {
        error "the early window does not deviate from the baseline"
    }

    measure::report [list decay_ratio [expr {$latePeak / $earlyPeak}]]
}
