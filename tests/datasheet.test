# Datasheet table tests

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
# Read the script's procedures without its arguments, which are the tests'
set datasheet_procedures_only 1
set options $argv
set argv {}
source [file join [file dirname $here] scripts datasheet.tcl]
set argv $options

set gain {name s21 min 10.5}
set reflection {name s11 max -8}
set current {name stage1 min 2.801 max 3.423}

test datasheet-1.1 {least gain, worst given last} -body {
    worst_figure $gain {tt 16.5 ff_hot 14.8}
} -result {4.300000000000001 14.8 ff_hot}

test datasheet-1.2 {least gain, worst given first} -body {
    worst_figure $gain {ff_hot 14.8 tt 16.5}
} -result {4.300000000000001 14.8 ff_hot}

test datasheet-1.3 {greatest reflection, both orders} -body {
    list [lindex [worst_figure $reflection {tt -14.3 ff_hot -13.3}] 2] \
        [lindex [worst_figure $reflection {ff_hot -13.3 tt -14.3}] 2]
} -result {ff_hot ff_hot}

test datasheet-1.4 {nearer bound of a window, both orders} -body {
    list [lindex [worst_figure $current {low 2.95 high 3.40}] 2] \
        [lindex [worst_figure $current {high 3.29 low 2.85}] 2]
} -result {high low}

test datasheet-1.5 {a figure beyond its limit has a negative margin} -body {
    expr {[lindex [worst_figure $gain {tt 16.5 ff_hot 9.5}] 0] < 0}
} -result 1

test datasheet-2.1 {garbled figure} -body {
    worst_figure $gain {tt 16.5 ff_hot nan}
} -returnCodes error -match glob -result {*"nan" at ff_hot*}

test datasheet-2.2 {row with no figure} -body {
    worst_figure $gain {}
} -returnCodes error -match glob -result {*no figure*}

test datasheet-2.3 {row with no limit} -body {
    worst_figure {name vpw1} {tt 0.46}
} -returnCodes error -match glob -result {*no limit*}

# run folders of a corner

set runs [file join [temporaryDirectory] datasheet-runs]
file delete -force $runs
file mkdir [file join $runs sparam tt] [file join $runs sparam tt_sample_1] \
    [file join $runs powerup tt_en_delay_50u] [file join $runs powerup tt_en_delay_0] \
    [file join $runs powerup ttx]

test datasheet-3.1 {the corner's own folder} -body {
    file tail [corner_folder $runs sparam tt]
} -result tt

test datasheet-3.2 {the first folder of a bench run at parameter values} -body {
    file tail [corner_folder $runs powerup tt]
} -result tt_en_delay_0

test datasheet-3.3 {no run at the corner} -body {
    corner_folder $runs powerup ff_hot
} -returnCodes error -match glob -result {*has no run at ff_hot*}

file delete -force $runs

# figures at tt

set typical_values {
    s21,tt 14.8 s21,ff_hot 15.3
    powerup_shift,tt\ en_delay=0 0.043 powerup_shift,tt\ en_delay=50u 0.045
    powerup_shift,ff_hot\ en_delay=0 0.18
    stage1,tt\ sample\ 1 3.1 stage1,tt\ sample\ 2 3.2
}

test datasheet-4.1 {a row's own figure at tt} -body {
    typical_entries s21 $typical_values
} -result {tt 14.8}

test datasheet-4.2 {a row run at parameter values, each value at tt} -body {
    typical_entries powerup_shift $typical_values
} -result {{tt en_delay=0} 0.043 {tt en_delay=50u} 0.045}

test datasheet-4.3 {mismatch samples alone give no typical figure} -body {
    typical_entries stage1 $typical_values
} -result {}

cleanupTests
