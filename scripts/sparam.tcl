# S-parameter figures over the band

source [file join [file dirname [info script]] measure_lib.tcl]

set usage "sparam.tcl FILE -band {LOW HIGH} -at HZ"

# List |S| in dB at the band edges and at every point between them
proc bandDecibels {frequencies values low high name} {
    set result [list [measure::decibels \
        [measure::interpolateComplex $frequencies $values $low "$name -band low"] \
        "|$name| at $low Hz"]]
    foreach frequency $frequencies value $values {
        if {$frequency > $low && $frequency < $high} {
            lappend result [measure::decibels $value "|$name| at $frequency Hz"]
        }
    }
    lappend result [measure::decibels \
        [measure::interpolateComplex $frequencies $values $high "$name -band high"] \
        "|$name| at $high Hz"]
    return $result
}

measure::main {
    set options [measure::options $argv $usage {file} {-band -at}]
    lassign [measure::interval [dict get $options -band] -band] low high
    set at [measure::number [dict get $options -at] -at]

    # read the S-parameters
    measure::note "reading [dict get $options file]"
    set table [wrdata::read [dict get $options file]]
    set frequencies [wrdata::ascending $table]
    set s11 [wrdata::complex $table s_1_1]
    set s21 [wrdata::complex $table s_2_1]
    set s22 [wrdata::complex $table s_2_2]

    # scan the band
    set s21Band [bandDecibels $frequencies $s21 $low $high s_2_1]
    set s11Band [bandDecibels $frequencies $s11 $low $high s_1_1]
    set s22Band [bandDecibels $frequencies $s22 $low $high s_2_2]
    measure::note "[llength $s21Band] points from $low to $high Hz"

    # evaluate the gain at the centre
    set s21At [measure::decibels \
        [measure::interpolateComplex $frequencies $s21 $at -at] "|s_2_1| at $at Hz"]

    measure::report [list \
        s21_min_db [tcl::mathfunc::min {*}$s21Band] \
        s11_max_db [tcl::mathfunc::max {*}$s11Band] \
        s21_db $s21At \
        s22_max_db [tcl::mathfunc::max {*}$s22Band]]
}
