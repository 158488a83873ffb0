# Well junction capacitance counted once
#
# tclsh scripts/junction_caps.tcl EXTRACTED.spice WELLDIODES.spice OUTPUT.spice
# Magic extracts the p-well to deep n-well and deep n-well to substrate area
# capacitance as plain capacitors, while zinwa_welldiodes carries the same
# junctions as kit diodes, whose capacitance follows the bias. Every capacitor
# of the extraction that joins the two nets of a junction diode is dropped, so
# that the diode alone carries that junction.

lassign $argv extracted diodes output
if {$output eq ""} {
    puts stderr "usage: tclsh scripts/junction_caps.tcl EXTRACTED.spice WELLDIODES.spice OUTPUT.spice"
    exit 1
}
foreach path [list $extracted $diodes] {
    if {![file isfile $path]} {
        puts stderr "junction_caps: cannot read $path"
        exit 1
    }
}

proc readLines {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Collect the net pairs of the junction diodes
set pairs [dict create]
foreach line [readLines $diodes] {
    if {![string match -nocase X* $line]} continue
    if {![regexp {^X\S+ (\S+) (\S+) (sky130_fd_pr__model__parasitic__diode_\S+) area=[-+0-9.eE]+ perim=[-+0-9.eE]+$} \
            $line -> anode cathode model]} {
        puts stderr "junction_caps: unreadable junction: $line"
        exit 1
    }
    dict set pairs [lsort [list $anode $cathode]] 0.0
}
if {![dict size $pairs]} {
    puts stderr "junction_caps: no junction diodes in $diodes"
    exit 1
}

# Drop the capacitors across those pairs
set kept {}
foreach line [readLines $extracted] {
    if {[string match +* $line]} {
        puts stderr "junction_caps: continuation lines are not read: $line"
        exit 1
    }
    if {[regexp {^C\S+ (\S+) (\S+) (\S+)$} $line -> first second value]} {
        set pair [lsort [list $first $second]]
        if {[dict exists $pairs $pair]} {
            if {![string is double -strict $value]} {
                puts stderr "junction_caps: unreadable capacitor: $line"
                exit 1
            }
            dict set pairs $pair [expr {[dict get $pairs $pair] + $value}]
            continue
        }
    }
    lappend kept $line
}

# Report each junction, and refuse one that the extraction lacks
set missing 0
dict for {pair farads} $pairs {
    if {$farads == 0.0} {
        puts stderr "junction_caps: no extracted capacitor across [join $pair { and }]"
        incr missing
    } else {
        puts [format "junction_caps: dropped %.1f fF across %s" [expr {$farads * 1e15}] [join $pair { and }]]
    }
}
if {$missing} { exit 1 }

set channel [open $output w]
puts -nonewline $channel [join $kept \n]
close $channel
