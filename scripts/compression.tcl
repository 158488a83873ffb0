# ZINWA compression and device voltages on the transistors, in both modes

# A record, run at every corner by runs/package.toml: the single tones of the
# model command's sweeps, at more levels, with each level's gain, supply
# current and largest device voltage, the input P1dB of each mode, and the
# largest input at which every device of the sweep stays within the kit's
# 1.95 V. At tt it runs the amplify levels around P1dB again with the window
# at 975 to 1000 ns, to show how far the wells move the gain after 200 ns.

set here [file dirname [file normalize [info script]]]
source [file join $here model_fit.tcl]
source [file join $here tones.tcl]

set root [pwd]
set run [tones::setting compression SIGNOFF_DIR]
set corner [tones::setting compression SIGNOFF_CORNER]
set circuit [list [tones::setting compression SIGNOFF_HEADER] [tones::setting compression SIGNOFF_NETLIST] \
    [file join $root spice zinwa_passives.spice]]

tones::init $run

set limit 1.95
set sweeps {
    amplify {-40 -20 -16 -14 -13 -12 -11 -10 -9 -8 -6}
    bypass {-10 0 4 6 8 10 12 14}
}
# levels of the amplify sweep, whose early window each is compared with
set settle_levels {-16 -14 -13 -12}
foreach level $settle_levels {
    if {$level ni [dict get $sweeps amplify]} {
        error "compression: settle level $level dBm is not a level of the amplify sweep"
    }
}
set jobs [dict create]
foreach {mode levels} $sweeps {
    dict set jobs $mode [tones::start $run $circuit $root $mode $levels]
}
if {$corner eq "tt"} {
    set settle_jobs [tones::start $run $circuit $root amplify $settle_levels 975e-9 1000e-9]
}

set done [dict create]
foreach {mode levels} $sweeps {
    set results [tones::finish [dict get $jobs $mode]]
    dict set done $mode $results
    set index 0
    foreach level [lsort -real [dict keys $results]] {
        incr index
        set figures [dict get $results $level]
        puts [format "%s_level_%d = %s" $mode $index $level]
        foreach {name label} {single_gain_db gain_db single_supply_ma supply_ma single_peak_v peak_v} {
            puts [format "%s_%s_%d = %.6g" $mode $label $index [dict get $figures $name]]
        }
    }
    lassign [tones::column $results single_gain_db] sorted gains
    lassign [tones::column $results single_peak_v] sorted peaks
    if {[catch {model::p1db $sorted $gains} p1db]} {
        puts "compression: $mode P1dB not found: $p1db"
    } else {
        puts [format "%s_p1db_dbm = %.6g" $mode $p1db]
        puts [format "%s_p1db_peak_v = %.6g" $mode [model::at_level $sorted $peaks $p1db]]
    }
    lassign [model::rating $sorted $peaks $limit] where value
    switch -- $where {
        at { puts [format "%s_rating_dbm = %.6g" $mode $value] }
        below { puts "compression: $mode exceeds $limit V at its lowest level, $value dBm" }
        above { puts "compression: $mode stays within $limit V up to its highest level, $value dBm" }
    }
}

# The late window's P1dB takes its small-signal gain from the first level's
# early window, where a tone of -40 dBm moves the wells by nothing that shows.
if {$corner eq "tt"} {
    set late [tones::finish $settle_jobs]
    set early [dict get $done amplify]
    set gains [list [dict get $early -40 single_gain_db]]
    foreach level $settle_levels {
        set moved [expr {[dict get $late $level single_gain_db] - [dict get $early $level single_gain_db]}]
        puts [format "settle_%s_db = %.6g" [string map {- m} $level] $moved]
        lappend gains [dict get $late $level single_gain_db]
    }
    if {[catch {model::p1db [concat -40 $settle_levels] $gains} late_p1db]} {
        puts "compression: amplify P1dB in the late window not found: $late_p1db"
    } else {
        puts [format "settle_p1db_dbm = %.6g" $late_p1db]
    }
}
