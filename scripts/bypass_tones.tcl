# ZINWA compression, device voltage and supply current in bypass

# A command bench, run once for each corner: single tones at 2.44 GHz on the
# transistors in bypass, each level a job of its own (scripts/tones.tcl), at
# +8 dBm and around the compression point. It prints the input P1dB, and at
# +8 dBm the largest device voltage and the supply current's rise above the
# same run's operating point.

set here [file dirname [file normalize [info script]]]
source [file join $here model_fit.tcl]
source [file join $here tones.tcl]

set root [pwd]
set run [tones::setting bypass_tones SIGNOFF_DIR]
set circuit [list [tones::setting bypass_tones SIGNOFF_HEADER] \
    [tones::setting bypass_tones SIGNOFF_NETLIST] [file join $root spice zinwa_passives.spice]]

tones::init $run

# -10 dBm is the small signal; every corner has compressed by +14 dBm
set levels {-10 8 10 12 14}
set drive_level 8
set bypass [tones::finish [tones::start $run $circuit $root bypass $levels]]
lassign [tones::column $bypass single_gain_db] swept gains
set drive [dict get $bypass $drive_level]
set figures [list \
    bypass_p1db_dbm [model::p1db $swept $gains] \
    bypass_peak_v [dict get $drive single_peak_v] \
    bypass_overdrive_ma [expr {[dict get $drive single_supply_ma] - [dict get $drive single_idle_ma]}]]
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
