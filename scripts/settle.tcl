# Bias settling time

source [file join [file dirname [info script]] measure_lib.tcl]

set usage "settle.tcl FILE -enable SECONDS -final SECONDS -tolerance FRACTION\
    ?-columns {NAME ...}?"

# Return the time after enable at which a column last leaves its band
proc settlingTime {times values enable stop tolerance name} {
    lassign [measure::window $times $values $enable $stop $name] \
        times values
    set reference [lindex $values end]
    if {$reference == 0} {
        error "$name is zero at $stop s, so it has no relative tolerance"
    }
    set band [expr {$tolerance * abs($reference)}]

    # find the last sample outside the band
    set index [expr {[llength $values] - 1}]
    while {$index >= 0
           && abs([lindex $values $index] - $reference) <= $band} {
        incr index -1
    }
    if {$index < 0} {
        return 0.0
    }

    # The error crosses the edge of the band on the side it left from, so an
    # undershoot meets -band and an overshoot meets +band.
    set error0 [expr {[lindex $values $index] - $reference}]
    set error1 [expr {[lindex $values $index+1] - $reference}]
    set edge [expr {$error0 > 0 ? $band : -$band}]
    set time0 [lindex $times $index]
    set time1 [lindex $times $index+1]
    set crossing [expr {$time0 + ($error0 - $edge) / ($error0 - $error1)
                        * ($time1 - $time0)}]
    expr {$crossing - $enable}
}

measure::main {
    set options [measure::options $argv $usage {file} \
        {-enable -final -tolerance} {-columns {}}]
    set enable [measure::number [dict get $options -enable] -enable]
    set final [measure::positive [dict get $options -final] -final]
    set tolerance [measure::positive [dict get $options -tolerance] -tolerance]
    if {$tolerance >= 1} {
        error "-tolerance is a fraction and must be below 1, got $tolerance"
    }
    set stop [expr {$enable + $final}]

    # read the bias currents
    measure::note "reading [dict get $options file]"
    set table [wrdata::read [dict get $options file]]
    set times [wrdata::ascending $table]
    set columns [dict get $options -columns]
    if {![llength $columns]} {
        set columns [wrdata::names $table]
    }
    measure::bracket $times $enable -enable
    measure::bracket $times $stop "-enable + -final"

    # settle every column
    set worst -1
    foreach name $columns {
        set settle [settlingTime $times [wrdata::column $table $name] \
            $enable $stop $tolerance $name]
        measure::note "$name settles [format %.6g [expr {$settle * 1e6}]] us after enable"
        if {$settle > $worst} {
            set worst $settle
            set worstName $name
        }
    }
    measure::note "settle_column = $worstName"

    measure::report [list settle_us [expr {$worst * 1e6}]]
}
