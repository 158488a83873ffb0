# Transducer gain from a single-tone transient

source [file join [file dirname [info script]] measure_lib.tcl]

set usage "tone_gain.tcl FILE -freq HZ -from SECONDS -to SECONDS\
    -source COLUMN -output COLUMN"

# Solve a 3 by 3 system by Gaussian elimination with partial pivoting
proc solve3 {matrix vector} {
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $column])
                > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "the tone fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $matrix $row $column]
                              / [lindex $matrix $column $column]}]
            for {set k $column} {$k < 3} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k]
                    - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row]
                - $factor * [lindex $vector $column]}]
        }
    }
    set solution {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Return the amplitude of A*cos(wt) + B*sin(wt) + C fitted to the samples
proc toneAmplitude {times values omega start} {
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    foreach t $times y $values {
        set phase [expr {$omega * ($t - $start)}]
        set basis [list [expr {cos($phase)}] [expr {sin($phase)}] 1.0]
        for {set row 0} {$row < 3} {incr row} {
            set b [lindex $basis $row]
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    + $b * [lindex $basis $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] + $b * $y}]
        }
    }
    lassign [solve3 $matrix $vector] a b
    expr {hypot($a, $b)}
}

measure::main {
    set options [measure::options $argv $usage {file} \
        {-freq -from -to -source -output}]
    set frequency [measure::positive [dict get $options -freq] -freq]
    lassign [measure::interval [list [dict get $options -from] \
        [dict get $options -to]] "-from/-to"] start stop

    # read the two waveforms
    measure::note "reading [dict get $options file]"
    set table [wrdata::read [dict get $options file]]
    set times [wrdata::ascending $table]
    set source [wrdata::column $table [dict get $options -source]]
    set output [wrdata::column $table [dict get $options -output]]
    measure::bracket $times $start -from
    measure::bracket $times $stop -to

    # select the window
    set windowTimes {}
    set windowSource {}
    set windowOutput {}
    foreach t $times s $source o $output {
        if {$t >= $start && $t <= $stop} {
            lappend windowTimes $t
            lappend windowSource $s
            lappend windowOutput $o
        }
    }
    set periods [expr {($stop - $start) * $frequency}]
    set density [expr {[llength $windowTimes] / $periods}]
    measure::note "[llength $windowTimes] samples over [format %.4g $periods] periods"
    if {$periods < 20} {
        error "the window holds [format %.4g $periods] periods, at least 20 are needed"
    }
    if {$density < 10} {
        error "the window holds [format %.4g $density] samples per period,\
            at least 10 are needed"
    }

    # fit both tones
    set omega [expr {2 * acos(-1) * $frequency}]
    set sourceAmplitude [toneAmplitude $windowTimes $windowSource $omega $start]
    set outputAmplitude [toneAmplitude $windowTimes $windowOutput $omega $start]
    if {$sourceAmplitude == 0} {
        error "the source amplitude is zero"
    }
    if {$outputAmplitude == 0} {
        error "the output amplitude is zero"
    }

    measure::report [list \
        gain_db [expr {20 * log10(2 * $outputAmplitude / $sourceAmplitude)}] \
        amplitude_source $sourceAmplitude \
        amplitude_output $outputAmplitude]
}
