# Deck measurement test helpers

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    deck-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Give ngspice the start-up settings that signoff gives it
set initFile [open [file join $scratch .spiceinit] w]
puts $initFile "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $initFile
set env(SPICE_USERINIT_DIR) $scratch

if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not on PATH"
    exit 1
}

# Run a deck in batch mode from its own folder and return its log
proc runDeck {path} {
    set path [file normalize $path]
    if {![file isfile $path]} {
        return -code error "no such deck: $path"
    }
    set log [file join $::scratch [file rootname [file tail $path]].log]
    set previous [pwd]
    cd [file dirname $path]
    catch {exec ngspice -b [file tail $path] >$log 2>@1}
    cd $previous
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the name = value figures that a log prints
proc deckFigures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]
                && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Return one figure of a deck that must run cleanly
proc deckFigure {path name} {
    set text [runDeck $path]
    if {[regexp -line {^.*((^|\s)[Ee]rror|could not|failed).*$} $text line]} {
        return -code error "[file tail $path] reports: $line"
    }
    set values [deckFigures $text]
    if {![dict exists $values $name]} {
        return -code error "[file tail $path] printed no $name"
    }
    dict get $values $name
}

# Return ok when a deck reports an error and prints no value for name
proc deckRefuses {path name} {
    set text [runDeck $path]
    if {[dict exists [deckFigures $text] $name]} {
        return "[file tail $path] printed $name = [dict get [deckFigures $text] $name]"
    }
    if {![regexp {[Ee]rror} $text]} {
        return "[file tail $path] printed no error"
    }
    return ok
}

proc near {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual is not within $tolerance of $expected"
}
