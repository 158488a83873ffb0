# Measurement script helpers

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval measure {
    variable boltzmann 1.380649e-23
}

# Run a script body and turn any error into a message and exit status 1
proc measure::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: error: $message"
        exit 1
    }
    exit 0
}

proc measure::note {message} {
    puts stderr "[file tail $::argv0]: $message"
}

# Split the command line into positional arguments and -name value pairs.
# Every option listed in required must be present.
proc measure::options {arguments usage positionals required {defaults {}}} {
    set result [dict create]
    set free {}
    set known [concat $required [dict keys $defaults]]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word] && ![regexp $wrdata::numberPattern $word]} {
            if {$word ni $known} {
                error "unknown option \"$word\"\nusage: $usage"
            }
            if {![llength $arguments]} {
                error "option \"$word\" needs a value\nusage: $usage"
            }
            if {[dict exists $result $word]} {
                error "option \"$word\" given twice\nusage: $usage"
            }
            set arguments [lassign $arguments value]
            dict set result $word $value
        } else {
            lappend free $word
        }
    }
    if {[llength $free] != [llength $positionals]} {
        error "expected [llength $positionals] argument(s), got\
            [llength $free]\nusage: $usage"
    }
    foreach name $positionals value $free {
        dict set result $name $value
    }
    foreach option $required {
        if {![dict exists $result $option]} {
            error "missing option \"$option\"\nusage: $usage"
        }
    }
    dict for {option value} $defaults {
        if {![dict exists $result $option]} {
            dict set result $option $value
        }
    }
    return $result
}

# Argument checks
proc measure::number {value what} {
    if {![regexp $wrdata::numberPattern $value]} {
        error "$what must be a number, got \"$value\""
    }
    set value [expr {double($value)}]
    if {![wrdata::finite $value]} {
        error "$what is out of range"
    }
    return $value
}

proc measure::positive {value what} {
    set value [number $value $what]
    if {$value <= 0} {
        error "$what must be positive, got $value"
    }
    return $value
}

proc measure::interval {value what} {
    if {[catch {llength $value} count] || $count != 2} {
        error "$what must be two numbers \{LOW HIGH\}, got \"$value\""
    }
    lassign $value low high
    set low [number $low "$what low end"]
    set high [number $high "$what high end"]
    if {$low >= $high} {
        error "$what must have LOW < HIGH, got \{$value\}"
    }
    list $low $high
}

proc measure::pairs {value what} {
    if {[catch {llength $value} count] || $count == 0 || $count % 2} {
        error "$what must be a list of NAME VALUE pairs, got \"$value\""
    }
    set result [dict create]
    foreach {name item} $value {
        if {[dict exists $result $name]} {
            error "$what names \"$name\" twice"
        }
        dict set result $name $item
    }
    return $result
}

# Find i with xs(i) <= x <= xs(i+1) in an increasing list
proc measure::bracket {xs x what} {
    set last [expr {[llength $xs] - 1}]
    set first [lindex $xs 0]
    set final [lindex $xs end]
    if {$x < $first || $x > $final} {
        error "$what = $x is outside the data ($first to $final)"
    }
    if {$last == 0} {
        return 0
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::interpolate {xs ys x what} {
    set index [bracket $xs $x $what]
    if {[llength $xs] == 1} {
        return [lindex $ys 0]
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    if {$x1 == $x0} {
        return $y0
    }
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# Interpolate a list of {real imaginary} pairs part by part
proc measure::interpolateComplex {xs zs x what} {
    set reals {}
    set imaginaries {}
    set index [bracket $xs $x $what]
    set span [lrange $zs $index $index+1]
    foreach z $span {
        lappend reals [lindex $z 0]
        lappend imaginaries [lindex $z 1]
    }
    set xs [lrange $xs $index $index+1]
    list [interpolate $xs $reals $x $what] \
        [interpolate $xs $imaginaries $x $what]
}

# Sample a column over [low, high], ending on interpolated edge values
proc measure::window {xs ys low high what} {
    set times [list $low]
    set values [list [interpolate $xs $ys $low "$what start"]]
    set inside 0
    foreach x $xs y $ys {
        if {$x >= $low && $x <= $high} {
            incr inside
        }
        if {$x > $low && $x < $high} {
            lappend times $x
            lappend values $y
        }
    }
    lappend times $high
    lappend values [interpolate $xs $ys $high "$what end"]
    list $times $values $inside
}

# Complex arithmetic on {real imaginary} pairs
proc measure::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc measure::conjugate {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc measure::magnitude {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc measure::decibels {a what} {
    set value [magnitude $a]
    if {$value <= 0} {
        error "$what is zero, so it has no value in dB"
    }
    expr {20 * log10($value)}
}

# Print figures only after every one of them has been checked
proc measure::report {figures} {
    foreach {name value} $figures {
        if {![wrdata::finite $value]} {
            error "$name is not a finite number ($value)"
        }
    }
    foreach {name value} $figures {
        puts "$name = [format %.8g $value]"
    }
}
