# ZINWA model against the transistors

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
source [file join [file dirname [file normalize [info script]]] tones.tcl]

set root [pwd]
set run [tones::setting model SIGNOFF_DIR]
set header [tones::setting model SIGNOFF_HEADER]
set netlist [tones::setting model SIGNOFF_NETLIST]
set corner [tones::setting model SIGNOFF_CORNER]

# Compile the model into the run folder
puts "model: compiling model/zinwa_lna.va at $corner"
exec openvaf [file join $root model zinwa_lna.va] -o [file join $run zinwa_lna.osdi] >& [file join $run openvaf.log]

# Write the start-up file that every deck of this run reads
tones::init $run [file join $run zinwa_lna.osdi]

# Write one deck made of includes, after the control lines CONTROL if there
# are any, and start ngspice on it in the background; return the job
proc start {name title includes {control ""}} {
    global run
    set deck [file join $run $name.sp]
    set channel [open $deck w]
    puts $channel $title
    if {$control ne ""} {
        puts $channel ".control\n$control\n.endc"
    }
    foreach include $includes {
        puts $channel ".include $include"
    }
    puts $channel ".end"
    close $channel

    puts "model: simulating $name"
    tones::spawn $run $name $deck [file join $run $name.log]
}

# Wait for every job, and return their logs
proc finish {jobs} {
    if {[catch {tones::wait $jobs} message]} {
        error "model: $message"
    }
    return $message
}

# Run one deck made of includes, and return its log
proc simulate {name title includes} {
    lindex [finish [list [start $name $title $includes]]] 0
}

# Start the two transients of the block bench BLOCK (gain or input): one tone
# near compression, and two small tones
proc start_tones {block circuit} {
    global root
    set jobs {}
    foreach tones {1 2} {
        lappend jobs [start ${block}_tones_$tones "ZINWA model block, $block, $tones tone(s)" \
            [concat $circuit [list [file join $root benches model_${block}_tone.spice]]] \
            "set block_tones = $tones"]
    }
    return $jobs
}

# The figures of a block's two transients, under the names that the fit reads
proc finish_tones {jobs} {
    lassign [finish $jobs] one two
    set big [model::figures $one {drive_amplitude tone_low}]
    set small [model::figures $two {drive_amplitude product_low tone_low tone_high product_high}]
    dict merge $small [dict create \
        big_drive_amplitude [dict get $big drive_amplitude] \
        big_tone [dict get $big tone_low]]
}

# Name the figures that the block benches print
set circuit [list $header $netlist [file join $root spice zinwa_passives.spice]]
foreach prefix {zin yd yin} {
    foreach suffix {_low "" _high} {
        lappend complex_names($prefix) ${prefix}_re$suffix ${prefix}_im$suffix
    }
}

# Start the single tones on the whole amplifier in amplify at tt, where its
# rows are judged, from the small signal through its 1 dB compression point,
# and the block benches' transients, which all run beside the small-signal
# decks. The tones in bypass are the bypass_tones bench.
set amplify_levels {-40 -16 -14 -13 -12 -11}
if {$corner eq "tt"} {
    set amplify_jobs [tones::start $run $circuit $root amplify $amplify_levels]
}
set gain_tones [start_tones gain $circuit]
set input_tones [start_tones input $circuit]

# The small-signal decks of both blocks
set gain_log [simulate gain "ZINWA model block, stage 2" \
    [concat $circuit [list [file join $root benches model_gain.spice]]]]
set input_log [simulate input "ZINWA model block, stage 1" \
    [concat $circuit [list [file join $root benches model_input.spice]]]]

# Fit stage 2 from its block bench
set gain_values [dict merge \
    [model::figures $gain_log [concat $complex_names(yin) $complex_names(yd) \
        transfer zout_re zout_im noise_d2]] \
    [finish_tones $gain_tones]]
set gain [model::fit_gain $gain_values]

# Fit stage 1 from its block bench, which is the whole amplifier seen at d1
set input_values [dict merge \
    [model::figures $input_log [concat $complex_names(zin) $complex_names(yd) \
        transfer noise_d1 nf_db s21_low_db s21_db s21_high_db]] \
    [finish_tones $input_tones]]
set input [model::fit_input $input_values $gain]

# Run the cascade of the fitted stages
set cards [file join $run zinwa_lna_fit.spice]
model::cards $cards $input $gain $corner
set log [simulate cascade "ZINWA model cascade" \
    [list [file join $root model zinwa_lna.spice] $cards [file join $root benches model_cascade.spice]]]
set model_values [model::figures $log {nf_db s21_low_db s21_db s21_high_db iip3_dbm gain_db p1db_dbm}]
puts "model: IIP3 from two tones of -35 dBm at 2.44 and 2.45 GHz, extrapolated from -35 dBm on the worse product"
puts "model: P1dB from a sweep of one tone at 2.44 GHz, available input power"

# Fit the bypass path from its block bench and run its card between the ports
set log [simulate bypass "ZINWA model block, bypass path" \
    [concat $circuit [list [file join $root benches model_bypass.spice]]]]
set bypass_names {}
foreach name {y11 y12 y21 y22} {
    foreach suffix {_low "" _high} {
        lappend bypass_names bypass_${name}_re$suffix bypass_${name}_im$suffix
    }
}
set bypass_values [model::figures $log $bypass_names]
set bypass [model::fit_bypass $bypass_values]
set bypass_cards [file join $run zinwa_bypass_fit.spice]
model::bypass_cards $bypass_cards $bypass $corner
set log [simulate bypass_cascade "ZINWA model bypass path" \
    [list $bypass_cards [file join $root benches model_bypass_cascade.spice]]]
set bypass_model [model::figures $log {model_bypass_s21_low_db model_bypass_s21_db model_bypass_s21_high_db}]

# Compare the model with the transistors
set errors {}
foreach name {s21_low_db s21_db s21_high_db} {
    lappend errors [expr {[dict get $model_values $name] - [dict get $input_values $name]}]
}
set bypass_errors {}
set bypass_transistors {}
foreach suffix {_low "" _high} index {0 1 2} {
    foreach name {y11 y12 y21 y22} {
        set $name [lindex [model::samples $bypass_values bypass_$name] $index]
    }
    set transistors [model::s21_db $y11 $y12 $y21 $y22]
    lappend bypass_transistors $transistors
    lappend bypass_errors [expr {[dict get $bypass_model model_bypass_s21${suffix}_db] - $transistors}]
}
set figures [list \
    bypass_s21_db [lindex $bypass_transistors 1] \
    model_bypass_s21_db [dict get $bypass_model model_bypass_s21_db] \
    bypass_error_db [model::worst $bypass_errors] \
    s21_db [dict get $input_values s21_db] \
    model_s21_db [dict get $model_values s21_db] \
    s21_error_db [model::worst [lrange $errors 1 1]] \
    s21_band_error_db [model::worst $errors] \
    nf_db [dict get $input_values nf_db] \
    model_nf_db [dict get $model_values nf_db] \
    iip3_dbm [dict get $model_values iip3_dbm] \
    iip3_gain_db [dict get $model_values gain_db] \
    p1db_dbm [dict get $model_values p1db_dbm] \
    stage1_gm_ms [expr {1e3 * [dict get $input gm]}] \
    stage2_gm_ms [expr {1e3 * [dict get $gain gm]}] \
    stage1_gm3 [dict get $input gm3] \
    stage2_gm3 [dict get $gain gm3] \
    stage1_gm5 [dict get $input gm5] \
    stage2_gm5 [dict get $gain gm5]]
# The transistors' compression in amplify, and the largest device voltage at
# the P1dB drive, between the levels around it
if {$corner eq "tt"} {
    set amplify [tones::finish $amplify_jobs]
    lassign [tones::column $amplify single_gain_db] levels gains
    set p1db [model::p1db $levels $gains]
    lassign [tones::column $amplify single_peak_v] levels peaks
    lappend figures \
        p1db_transistors_dbm $p1db \
        amplify_peak_v [model::at_level $levels $peaks $p1db] \
        model_p1db_error_db [expr {abs([dict get $model_values p1db_dbm] - $p1db)}]
}

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
