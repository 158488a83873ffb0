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
set channel [open [file join $run .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
puts $channel "osdi [file join $run zinwa_lna.osdi]"
close $channel
set ::env(SPICE_USERINIT_DIR) $run

# Run one deck made of includes, and return its log
proc simulate {name title includes} {
    global run
    set deck [file join $run $name.sp]
    set channel [open $deck w]
    puts $channel $title
    foreach include $includes {
        puts $channel ".include $include"
    }
    puts $channel ".end"
    close $channel

    puts "model: simulating $name"
    set log [file join $run $name.log]
    if {[catch {exec -ignorestderr sh -c "cd '$run' && ngspice -b '$deck' > '$log' 2>&1"} message]} {
        error "model: ngspice failed on $name ($message), see $log"
    }
    return $log
}

# Name the figures that the block benches print
set circuit [list $header $netlist [file join $root spice zinwa_passives.spice]]
foreach prefix {zin yd yin} {
    foreach suffix {_low "" _high} {
        lappend complex_names($prefix) ${prefix}_re$suffix ${prefix}_im$suffix
    }
}
set tone_names {transfer drive_amplitude product_low tone_low tone_high product_high
    big_drive_amplitude big_tone}

# Start the single tones on the whole amplifier, which run beside the block
# benches. Amplify runs at tt, where its rows are judged, from the small
# signal through its 1 dB compression point; bypass runs at every corner, at
# +8 dBm and around its compression point.
set amplify_levels {-40 -16 -14 -13 -12 -11}
set bypass_levels {-10 8 10 12 14}
set bypass_drive 8
if {$corner eq "tt"} {
    set amplify_jobs [tones::start $run $circuit $root amplify $amplify_levels]
}
set bypass_jobs [tones::start $run $circuit $root bypass $bypass_levels]

# Fit stage 2 from its block bench
set log [simulate gain "ZINWA model block, stage 2" \
    [concat $circuit [list [file join $root benches model_gain.spice]]]]
set gain_values [model::figures $log [concat $complex_names(yin) $complex_names(yd) \
    $tone_names zout_re zout_im noise_d2]]
set gain [model::fit_gain $gain_values]

# Fit stage 1 from its block bench, which is the whole amplifier seen at d1
set log [simulate input "ZINWA model block, stage 1" \
    [concat $circuit [list [file join $root benches model_input.spice]]]]
set input_values [model::figures $log [concat $complex_names(zin) $complex_names(yd) \
    $tone_names noise_d1 nf_db s21_low_db s21_db s21_high_db]]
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
# The transistors' compression in both modes, and the largest device
# voltage: in amplify at the P1dB drive, between the levels around it, and in
# bypass at +8 dBm, with the supply current's rise there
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
set bypass [tones::finish $bypass_jobs]
lassign [tones::column $bypass single_gain_db] levels gains
set drive [dict get $bypass $bypass_drive]
lappend figures \
    bypass_p1db_dbm [model::p1db $levels $gains] \
    bypass_peak_v [dict get $drive single_peak_v] \
    bypass_overdrive_ma [expr {[dict get $drive single_supply_ma] - [dict get $drive single_idle_ma]}]

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
