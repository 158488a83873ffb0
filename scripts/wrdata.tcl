# ngspice wrdata reader

package provide wrdata 1.0

namespace eval wrdata {
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc wrdata::finite {value} {
    expr {[string is double -strict $value] && $value == $value
          && abs($value) <= 1.7976931348623157e308}
}

proc wrdata::ParseNumber {token path line} {
    variable numberPattern
    if {![regexp $numberPattern $token]} {
        error "$path:$line: not a number: \"$token\""
    }
    set value [expr {double($token)}]
    if {![finite $value]} {
        error "$path:$line: value out of range: \"$token\""
    }
    return $value
}

# Load a file written with wr_singlescale and wr_vecnames. A name that
# appears twice in a row is a complex vector (real part first), so any other
# repeat means the file is garbled or was written without wr_singlescale.
proc wrdata::read {path} {
    variable numberPattern
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # find the header
    set lines [split $text \n]
    set lineNumber 0
    set header {}
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] ne ""} {
            set header $line
            break
        }
    }
    if {$header eq ""} {
        error "$path: empty file"
    }
    set tokens [regexp -all -inline {\S+} $header]
    if {[regexp $numberPattern [lindex $tokens 0]]} {
        error "$path:$lineNumber: missing header line"
    }

    # group the names
    set order {}
    set kinds [dict create]
    set slots {}
    set index 0
    while {$index < [llength $tokens]} {
        set name [lindex $tokens $index]
        if {[regexp $numberPattern $name]} {
            error "$path:$lineNumber: numeric column name \"$name\" in header"
        }
        set count 1
        while {[lindex $tokens [expr {$index + $count}]] eq $name} {
            incr count
        }
        if {[dict exists $kinds $name]} {
            error "$path:$lineNumber: duplicate column \"$name\" (was wr_singlescale set?)"
        }
        if {$count > 2} {
            error "$path:$lineNumber: column \"$name\" repeated $count times"
        }
        if {$index == 0 && $count != 1} {
            error "$path:$lineNumber: complex scale \"$name\" is not supported"
        }
        dict set kinds $name [expr {$count == 1 ? "real" : "complex"}]
        lappend order $name
        lappend slots $name $count
        incr index $count
    }
    if {[llength $order] < 2} {
        error "$path:$lineNumber: no data columns besides the scale"
    }
    set width [llength $tokens]

    # read the rows
    set rows {}
    foreach line [lrange $lines $lineNumber end] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path:$lineNumber: [llength $fields] fields, header has $width"
        }
        set values {}
        foreach field $fields {
            lappend values [ParseNumber $field $path $lineNumber]
        }
        lappend rows $values
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows"
    }

    # split into columns
    set data [dict create]
    set position 0
    foreach {name count} $slots {
        set column {}
        foreach row $rows {
            if {$count == 1} {
                lappend column [lindex $row $position]
            } else {
                lappend column [lrange $row $position [expr {$position + 1}]]
            }
        }
        dict set data $name $column
        incr position $count
    }

    return [dict create path $path scale [lindex $order 0] \
        names [lrange $order 1 end] kinds $kinds data $data]
}

proc wrdata::scale {table} {
    dict get $table data [dict get $table scale]
}

proc wrdata::scaleName {table} {
    dict get $table scale
}

proc wrdata::names {table} {
    dict get $table names
}

proc wrdata::has {table name} {
    expr {[lsearch -exact [dict get $table names] $name] >= 0}
}

proc wrdata::Require {table name kind} {
    if {![has $table $name]} {
        error "[dict get $table path]: missing column \"$name\"\
            (found: [join [dict get $table names] {, }])"
    }
    if {[dict get $table kinds $name] ne $kind} {
        error "[dict get $table path]: column \"$name\" is not $kind"
    }
}

# Return a real column as a list of numbers
proc wrdata::column {table name} {
    Require $table $name real
    dict get $table data $name
}

# Return a complex column as a list of {real imaginary} pairs
proc wrdata::complex {table name} {
    Require $table $name complex
    dict get $table data $name
}

# Return the scale and one real column ordered by increasing scale. A
# decreasing sweep is reversed, equal neighbours are kept, and any other
# ordering is rejected because interpolation would be meaningless.
proc wrdata::series {table name} {
    set xs [scale $table]
    set ys [column $table $name]
    set path [dict get $table path]
    if {[llength $xs] > 1 && [lindex $xs 0] > [lindex $xs end]} {
        set xs [lreverse $xs]
        set ys [lreverse $ys]
    }
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x < $previous} {
            error "$path: scale \"[scaleName $table]\" is not monotonic at $x"
        }
        set previous $x
    }
    list $xs $ys
}

# Check that the scale increases, as for a frequency or time axis
proc wrdata::ascending {table} {
    set xs [scale $table]
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x < $previous} {
            error "[dict get $table path]: scale \"[scaleName $table]\"\
                decreases at $x"
        }
        set previous $x
    }
    return $xs
}
