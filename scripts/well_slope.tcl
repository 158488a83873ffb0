# Well leakage conductance from forced-well sweeps

source [file join [file dirname [info script]] measure_lib.tcl]

set usage "well_slope.tcl -gmin SIEMENS -junctions {WELL COUNT ...}\
    -op {WELL VOLTS ...} -sweep {WELL FILE ...}"

# Fit the current against voltage over this distance either side of .op
set halfWidth 0.010

# Return the least-squares slope of ys against xs
proc lineSlope {xs ys} {
    set count [llength $xs]
    set meanX [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set meanY [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
        set sxx [expr {$sxx + ($x - $meanX) * ($x - $meanX)}]
    }
    expr {$sxy / $sxx}
}

# Return the zero crossing of the current nearest to the .op potential
proc zeroCrossing {voltages currents target name} {
    set best {}
    set count [llength $voltages]
    for {set index 0} {$index < $count} {incr index} {
        set v0 [lindex $voltages $index]
        set i0 [lindex $currents $index]
        set candidates {}
        if {$i0 == 0} {
            lappend candidates $v0
        } elseif {$index + 1 < $count} {
            set v1 [lindex $voltages $index+1]
            set i1 [lindex $currents $index+1]
            if {($i0 < 0 && $i1 > 0) || ($i0 > 0 && $i1 < 0)} {
                lappend candidates [expr {$v0 - $i0 * ($v1 - $v0) / ($i1 - $i0)}]
            }
        }
        foreach candidate $candidates {
            if {$best eq "" || abs($candidate - $target) < abs($best - $target)} {
                set best $candidate
            }
        }
    }
    if {$best eq ""} {
        error "$name: the current never crosses zero in the sweep"
    }
    return $best
}

measure::main {
    set options [measure::options $argv $usage {} {-gmin -junctions -op -sweep}]
    set gmin [measure::positive [dict get $options -gmin] -gmin]
    set junctions [measure::pairs [dict get $options -junctions] -junctions]
    set potentials [measure::pairs [dict get $options -op] -op]
    set sweeps [measure::pairs [dict get $options -sweep] -sweep]

    # match the wells
    foreach {what wells} [list -junctions $junctions -op $potentials] {
        foreach well [dict keys $wells] {
            if {![dict exists $sweeps $well]} {
                error "$what names well \"$well\", which has no -sweep file"
            }
        }
        foreach well [dict keys $sweeps] {
            if {![dict exists $wells $well]} {
                error "well \"$well\" is missing from $what"
            }
        }
    }

    # measure every well
    set figures {}
    set ratios {}
    dict for {well path} $sweeps {
        set count [measure::positive [dict get $junctions $well] "-junctions $well"]
        set target [measure::number [dict get $potentials $well] "-op $well"]

        measure::note "reading $path"
        set table [wrdata::read $path]
        set names [wrdata::names $table]
        if {[llength $names] != 1} {
            error "$path: expected one current column, found [llength $names]"
        }
        lassign [wrdata::series $table [lindex $names 0]] voltages currents
        measure::bracket $voltages $target "-op $well"

        # fit around the operating point
        set fitVoltages {}
        set fitCurrents {}
        foreach v $voltages i $currents {
            if {abs($v - $target) <= $halfWidth * (1 + 1e-9)} {
                lappend fitVoltages $v
                lappend fitCurrents $i
            }
        }
        if {[llength [lsort -unique -real $fitVoltages]] < 3} {
            error "$path: fewer than 3 sweep points within\
                [expr {$halfWidth * 1e3}] mV of $target V"
        }
        set slope [lineSlope $fitVoltages $fitCurrents]
        if {$slope <= 0} {
            error "$path: slope $slope S at $target V is not positive"
        }

        set zero [zeroCrossing $voltages $currents $target $path]
        set ratio [expr {$gmin * $count / $slope}]
        measure::note "$well: [llength $fitVoltages] points, gmin ratio [format %.6g $ratio]"
        lappend figures slope_$well $slope vzero_$well $zero
        lappend ratios $ratio
    }

    lappend figures gmin_ratio [tcl::mathfunc::max {*}$ratios]
    measure::report $figures
}
