# Test suite runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set options [expr {[llength $argv] ? $argv : {-verbose pe}}]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts stderr "no test files in $here"
    exit 1
}

# Run every test file in its own interpreter so that one crash cannot hide
# the others, and count a file without a tcltest summary as one failure.
foreach path $files {
    set name [file tail $path]
    puts "running $name"
    flush stdout
    set channel [open |[list [info nameofexecutable] $path {*}$options 2>@1] r]
    set summary {}
    while {[gets $channel line] >= 0} {
        puts "  $line"
        flush stdout
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total filePassed fileSkipped fileFailed]} {
            set summary [list $filePassed $fileSkipped $fileFailed]
        }
    }
    set crashed [catch {close $channel} message]
    if {$summary eq ""} {
        puts "  $name ended without a summary: $message"
        incr failed
        continue
    }
    lassign $summary filePassed fileSkipped fileFailed
    incr passed $filePassed
    incr skipped $fileSkipped
    incr failed $fileFailed
    if {$crashed && $fileFailed == 0} {
        puts "  $name exited abnormally: $message"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
