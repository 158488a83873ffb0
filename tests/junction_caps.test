# Junction capacitance tests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases junction_caps]
set script [file join $here .. scripts junction_caps.tcl]
set output [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] junctions-[pid].spice]

# Strip a case and return its capacitor names and report, or the error
proc strip {netlist diodes} {
    global cases script output
    file delete $output
    if {[catch {exec [info nameofexecutable] $script [file join $cases $netlist] \
            [file join $cases $diodes] $output 2>@1} message]} {
        return [list failed $message]
    }
    set channel [open $output]
    set lines [split [read $channel] \n]
    close $channel
    set names [lmap line [lsearch -all -inline $lines C*] {lindex $line 0}]
    return [list $names $message]
}

test junction-1.1 {capacitors across a junction go in either order, the others stay} -body {
    lindex [strip core.spice diodes.spice] 0
} -result {Cw4 Cw5}

test junction-1.2 {every capacitor across a pair is summed in the report} -body {
    set report [lindex [strip core.spice diodes.spice] 1]
    list [regexp {dropped 200.0 fF across dnw1 and pw1} $report] \
        [regexp {dropped 100.0 fF across dnw1 and vss} $report] \
        [regexp {dropped 200.0 fF across dnw2 and pw2} $report] \
        [regexp {dropped 300.0 fF across dnw2 and vss} $report]
} -result {1 1 1 1}

test junction-1.3 {devices pass unchanged} -body {
    strip core.spice diodes.spice
    set channel [open $output]
    set text [read $channel]
    close $channel
    regexp -line {^XM0 d g vss pw1 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15$} $text
} -result 1

test junction-2.1 {a garbled junction fails} -body {
    lindex [strip core.spice garbled_diodes.spice] 0
} -result failed

test junction-2.2 {a junction cell without junctions fails} -body {
    lindex [strip core.spice no_diodes.spice] 0
} -result failed

test junction-2.3 {a junction with no extracted capacitor fails} -body {
    lindex [strip core.spice extra_diodes.spice] 0
} -result failed

test junction-2.4 {a missing netlist fails} -body {
    lindex [strip no_such_file.spice diodes.spice] 0
} -result failed

file delete $output
cleanupTests
