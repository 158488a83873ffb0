# Parallel fingers of the extracted core merged into multi-finger devices
#
# tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice
# Magic extracts every finger as a device of its own. The free-well operating
# point then fails to converge at the cold fast corner, where the wells float on
# femtoamperes, while the same fingers as one nf device converge. Fingers that
# share gate, body, model and length, and join the same two nets, become one
# device with their widths, junction areas and perimeters summed.

lassign $argv input output
if {$output eq ""} {
    puts stderr "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
    exit 1
}
if {[catch {open $input} channel]} {
    puts stderr "merge_fingers: cannot read $input"
    exit 1
}
set lines [split [read $channel] \n]
close $channel

# Group the MOS fingers, keeping every other line in place
set kept {}
set groups [dict create]
set fingers 0
foreach line $lines {
    if {[string match +* $line]} {
        puts stderr "merge_fingers: continuation lines are not read: $line"
        exit 1
    }
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) (.*)$} $line \
            -> drain gate source body model parameters]} {
        lappend kept $line
        continue
    }
    set values [dict create]
    foreach pair $parameters {
        if {![regexp {^(\w+)=([-+0-9.eE]+)$} $pair -> key value]} {
            puts stderr "merge_fingers: unreadable parameter \"$pair\" in: $line"
            exit 1
        }
        dict set values $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            puts stderr "merge_fingers: no $key in: $line"
            exit 1
        }
    }
    if {[dict exists $values nf] || [dict exists $values m]} {
        puts stderr "merge_fingers: a device with nf or m is already merged: $line"
        exit 1
    }

    # order the channel ends, so that a flipped finger joins its group
    lassign [lsort [list $drain $source]] first second
    if {$drain eq $first} {
        set ends [list ad pd as ps]
    } else {
        set ends [list as ps ad pd]
    }

    # Magic gives a finger whose drain and source are one net (an end dummy) only
    # one of its two stripes, and can add the node's whole diffusion as the other
    # end. Count the first end twice, so that a pair of end dummies carries its
    # drawn area.
    if {$drain eq $source} { set ends [list ad pd ad pd] }
    set key [list $first $gate $second $body $model [dict get $values l] [dict get $values w]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create count 0 ad 0 pd 0 as 0 ps 0]
        lappend kept $key
    }
    dict with groups $key {
        incr count
        set ad [expr {$ad + [dict get $values [lindex $ends 0]]}]
        set pd [expr {$pd + [dict get $values [lindex $ends 1]]}]
        set as [expr {$as + [dict get $values [lindex $ends 2]]}]
        set ps [expr {$ps + [dict get $values [lindex $ends 3]]}]
    }
    incr fingers
}

# Write the merged devices where their first finger stood
set index 0
set channel [open $output w]
foreach item $kept {
    if {[dict exists $groups $item]} {
        lassign $item first gate second body model length width
        set group [dict get $groups $item]
        dict with group {
            puts $channel [format "XM%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
                $index $first $gate $second $body $model $ad $pd $as $ps \
                [expr {$width * $count}] $length $count]
        }
        incr index
    } else {
        puts $channel $item
    }
}
close $channel
puts "merge_fingers: $fingers fingers into $index devices in $output"
