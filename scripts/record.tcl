# Bench record writer

set usage "tclsh scripts/record.tcl ?--config FILE? ?--jobs N? ?--reuse? OUTPUT TITLE BENCH@CORNER?@AT? ..."
set config signoff/zinwa.toml
set jobs 1
set reuse 0
while {[lindex $argv 0] in {--config --jobs --reuse}} {
    if {[lindex $argv 0] eq "--reuse"} {
        # write the record from the logs of the last runs, without running again
        set argv [lrange $argv 1 end]
        set reuse 1
        continue
    }
    set argv [lassign $argv option value]
    set [string range $option 2 end] $value
}
if {[llength $argv] < 3 || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: $usage"
    exit 1
}
if {![file isfile $config]} {
    puts stderr "record: no configuration $config"
    exit 1
}
set runs [lassign $argv output title]
set kept "## Against the limits"

# Check every argument before the first run
foreach run $runs {
    lassign [split $run @] bench corner at
    if {$bench eq "" || $corner eq ""} {
        puts stderr "record: \"$run\" is not BENCH@CORNER?@AT?\nusage: $usage"
        exit 1
    }
}

# Start the runs, up to jobs at a time, each in its own folder
# Every run's text is read once all of its batch have started, which is safe
# because each prints only a few lines.
set texts {}
set statuses {}
set index 0
set record_name [file rootname [file tail $output]]

# The figures that one run's log prints, in the folder that record gave it.
# signoff sim shortens a long figure line, so a command bench that prints
# many figures is read from its log.
proc log_figures {record_name index bench} {
    set folders [glob -nocomplain -type d [file join build records $record_name $index spec $bench *]]
    if {[llength $folders] != 1} {
        error "[llength $folders] run folders for $bench in build/records/$record_name/$index"
    }
    set folder [lindex $folders 0]
    set log [file join $folder command.log]
    if {![file isfile $log]} {
        set log [file join $folder run.log]
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend rows $name $value
        }
    }
    if {![llength $rows]} {
        error "no figures in $log"
    }
    return $rows
}

if {$reuse} {
    set index [llength $runs]
    foreach run $runs {
        lassign [split $run @] bench corner at
        set label [expr {$at eq "" ? $corner : "$corner $at"}]
        lappend texts "$bench $label: reused"
        lappend statuses 0
    }
}
while {$index < [llength $runs]} {
    set batch {}
    foreach run [lrange $runs $index [expr {$index + $jobs - 1}]] {
        lassign [split $run @] bench corner at
        set command [list signoff sim $config $bench --corner $corner --samples 0 \
            --out build/records/$record_name/$index]
        if {$at ne ""} { lappend command --at $at }
        puts "record: $bench at $corner $at"
        flush stdout
        lappend batch [open |[concat $command [list 2>@1]] r]
        incr index
    }
    foreach channel $batch {
        lappend texts [read $channel]
        lappend statuses [catch {close $channel}]
    }
}

# Keep each run's figure line
set tables {}
set failures 0
set run_index -1
foreach run $runs text $texts status $statuses {
    incr run_index
    lassign [split $run @] bench corner at
    set label $corner
    set command [list signoff sim $config $bench --corner $corner --samples 0]
    if {$at ne ""} {
        set label "$corner $at"
        lappend command --at $at
    }

    set rows {}
    set problem {}
    if {$status} {
        set problem "signoff sim failed"
    } else {
        set pattern "^[string map {. \\.} "$bench $label"]: (.*)\$"
        if {![regexp -line $pattern $text -> figures]} {
            set problem "no figure line"
        } elseif {$figures eq "reused" || [regexp { and \d+ more$} $figures]} {
            if {[catch {log_figures $record_name $run_index $bench} rows]} {
                set problem $rows
                set rows {}
            }
        } else {
            foreach pair [split $figures ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]
                        || ![string is double -strict $value]} {
                    set problem "unreadable figure \"[string trim $pair]\""
                    break
                }
                lappend rows $name $value
            }
        }
    }

    # Record a failed run with its last lines, and go on with the others
    if {$problem ne ""} {
        incr failures
        set rows {}
        set tail [join [lrange [split [string trim $text] \n] end-5 end] \n]
        puts stderr "record: $problem for $bench at $label\n$text"
        lappend tables "$bench at $label" $command $problem $tail $rows
        continue
    }
    lappend tables "$bench at $label" $command {} {} $rows
}

# Name the commit, and say so where the work tree differs from it
if {[catch {exec git rev-parse --short HEAD} commit]} {
    set commit "an unknown commit (git gave no HEAD)"
} elseif {![catch {exec git status --porcelain --untracked-files=no -- spice layout benches} changed]
        && $changed ne ""} {
    append commit ", with uncommitted changes to spice, layout or benches"
}

# Keep the hand-written section of an older record
set notes {}
if {[file isfile $output]} {
    set channel [open $output r]
    set old [read $channel]
    close $channel
    set start [string first "\n$kept\n" $old]
    if {$start >= 0} {
        set notes [string trim [string range $old $start end]]
    }
}

# Write one table per run
set channel [open $output w]
puts $channel "# $title\n"
puts $channel "Generated by scripts/record.tcl from \`signoff sim $config\`, on the netlists\
    that the configuration names (the extracted zinwa_core with its fingers merged, the\
    zinwa_welldiodes schematic sized from the drawn tubs, and zinwa_mode drawn and extracted\
    where the configuration lists its layout), on commit $commit. Each table names the command\
    that made it. Rerun \`make records\` to renew it."
if {$notes ne ""} {
    puts $channel "The section \"[string range $kept 3 end]\" is written by hand and kept\
        when the record is renewed, so check it against the new tables."
}
puts $channel ""
foreach {heading command problem tail rows} $tables {
    puts $channel "## [string totitle $heading 0 0]\n"
    puts $channel "\`$command\`\n"
    if {$problem ne ""} {
        puts $channel "This run gave no figures ($problem). Its last lines were:\n"
        puts $channel "```\n$tail\n```\n"
        continue
    }
    puts $channel "| Figure | Value |\n|---|---|"
    foreach {name value} $rows {
        puts $channel "| $name | $value |"
    }
    puts $channel ""
}
if {$notes ne ""} {
    puts $channel $notes
}
close $channel
puts "record: wrote $output"

if {$failures} {
    puts stderr "record: $failures of [llength $runs] runs gave no figures"
    exit 1
}
