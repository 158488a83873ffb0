# ZINWA single-tone jobs on the transistors

# Each drive level is an ngspice job of its own (benches/tone.spice), run side
# by side with the others, so that a compression sweep takes the time of one
# level rather than of all of them.

namespace eval tones {}

# The value of a signoff command bench's environment variable, for CALLER
proc tones::setting {caller name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$caller: $name is not set, so this must run as a signoff command bench"
    }
    return $::env($name)
}

# Write the start-up file that every ngspice run in the folder RUN reads, as
# signoff writes its own, with the compiled Verilog-A model OSDI if one is
# given, and point ngspice at it
proc tones::init {run {osdi ""}} {
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    if {$osdi ne ""} {
        puts $channel "osdi $osdi"
    }
    close $channel
    set ::env(SPICE_USERINIT_DIR) $run
}

# Start ngspice on DECK in the folder RUN in the background, its output in
# LOG, and return the job as LABEL, LOG and the pipe, for tones::wait
proc tones::spawn {run label deck log} {
    list $label $log [open |[list sh -c "cd '$run' && exec ngspice -b '$deck' > '$log' 2>&1"] r]
}

# Wait for every job and return their logs. A job that fails fails them all,
# after each has ended.
proc tones::wait {jobs} {
    set logs {}
    set failures {}
    foreach job $jobs {
        lassign $job label log pipe
        if {[catch {close $pipe} message]} {
            lappend failures "$label ($message, see $log)"
        }
        lappend logs $log
    }
    if {[llength $failures]} {
        error "ngspice failed on [join $failures {, }]"
    }
    return $logs
}

# Start one job for each level of MODE (amplify or bypass) in the folder RUN,
# on the cells of CIRCUIT, a list of files to include, with the window from
# START to STOP seconds, which ends each run. Return the jobs, for
# tones::finish.
proc tones::start {run circuit root mode levels {start 175e-9} {stop 200e-9}} {
    switch -- $mode {
        amplify { set bypass 0 }
        bypass { set bypass 1 }
        default { error "tones: mode $mode is neither amplify nor bypass" }
    }
    set jobs {}
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "tones: level $level is not a number"
        }
        set name [format "tone_%s_%s_%s" $mode [string map {- m . p} $level] [format %.0fns [expr {$stop * 1e9}]]]
        set deck [file join $run $name.sp]
        set channel [open $deck w]
        puts $channel "ZINWA single tone, $mode at $level dBm"
        foreach include $circuit {
            puts $channel ".include $include"
        }
        puts $channel ".param tone_level=$level tone_bypass=$bypass"
        puts $channel ".control\nset tone_level_value = $level\nset tone_start_value = $start\nset tone_stop_value = $stop\n.endc"
        puts $channel ".include [file join $root benches tone.spice]"
        puts $channel ".end"
        close $channel
        set log [file join $run $name.log]
        puts "tones: simulating $name"
        lappend jobs [tones::spawn $run $level $deck $log]
    }
    return $jobs
}

# Wait for every job and return a dict from each level to its figures. A job
# that fails, or whose log lacks a figure, fails the whole sweep.
proc tones::finish {jobs} {
    set results [dict create]
    if {[catch {tones::wait $jobs} message]} {
        error "tones: $message (the labels are levels in dBm)"
    }
    foreach job $jobs {
        lassign $job level log
        dict set results $level [model::figures $log \
            {single_idle_ma single_gain_db single_supply_ma single_peak_v}]
    }
    return $results
}

# The levels of a finished sweep and one figure at each, as two lists
proc tones::column {results name} {
    set levels [lsort -real [dict keys $results]]
    set values {}
    foreach level $levels {
        lappend values [dict get $results $level $name]
    }
    list $levels $values
}
