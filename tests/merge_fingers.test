# Finger merge tests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases merge_fingers]
set script [file join $here .. scripts merge_fingers.tcl]
set output [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] merged-[pid].spice]

# Merge a case and return the device lines, or the error
proc merge {name} {
    global cases script output
    file delete $output
    if {[catch {exec [info nameofexecutable] $script [file join $cases $name] $output 2>@1} message]} {
        return [list failed $message]
    }
    set channel [open $output]
    set lines [lsearch -all -inline [split [read $channel] \n] X*]
    close $channel
    return $lines
}

# The d side takes ad of the first and third fingers and as of the flipped one
test merge-1.1 {three fingers become one device with their sums} -body {
    lindex [merge three_fingers.spice] 0
} -result {XM0 d g s b sky130_fd_pr__nfet_01v8 ad=131 pd=242 as=313 ps=424 w=15 l=0.15 nf=3}

test merge-1.2 {a finger of another width stays a device of its own} -body {
    lindex [merge three_fingers.spice] 1
} -result {XM1 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15 nf=1}

test merge-1.3 {other lines pass unchanged} -body {
    merge three_fingers.spice
    set channel [open $output]
    set text [read $channel]
    close $channel
    regexp -line {^Cw0 d g 1e-15$} $text
} -result 1

# Each tied finger counts the end that Magic recorded for it twice
test merge-1.4 {end dummies shorted on their source carry their drawn area} -body {
    lindex [merge tied_dummies.spice] 0
} -result {XM0 s s s b sky130_fd_pr__nfet_01v8 ad=2.375 pd=15.95 as=2.375 ps=15.95 w=10 l=0.15 nf=2}

test merge-1.5 {the reference beside them stays a device of its own} -body {
    lindex [merge tied_dummies.spice] 1
} -result {XM1 d g s b sky130_fd_pr__nfet_01v8 ad=3 pd=4 as=1 ps=2 w=5 l=0.15 nf=1}

test merge-2.1 {an unreadable area fails} -body {
    lindex [merge garbled.spice] 0
} -result failed

test merge-2.2 {a device already merged fails} -body {
    lindex [merge merged.spice] 0
} -result failed

test merge-2.3 {a missing netlist fails} -body {
    lindex [merge no_such_file.spice] 0
} -result failed

file delete $output
cleanupTests
