# ZINWA model fit

namespace eval model {
    variable pi 3.141592653589793
    variable frequencies {2.40e9 2.44e9 2.48e9}
    variable source 50.0
}

# complex arithmetic on {re im}
proc model::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc model::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc model::inv {a} {
    lassign $a re im
    set norm [expr {$re * $re + $im * $im}]
    if {$norm == 0} {
        error "model fit: inverse of zero"
    }
    list [expr {$re / $norm}] [expr {-$im / $norm}]
}

proc model::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc model::omega {frequency} {
    variable pi
    expr {2 * $pi * $frequency}
}

# Read the "name = value" lines of an ngspice log. A line that starts with
# "Error", and a failed measure or operating point, void the log, and every
# name in required must hold a number. When one kind of gmin or source
# stepping fails, ngspice goes on to the next kind; an operating point that a
# later stepping completes meets the same tolerances as one found directly,
# so a failed stepping voids the log only when no completed stepping follows
# it before the next figure or the end of the log.
proc model::figures {log required} {
    if {![file readable $log]} {
        error "model fit: no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set values [dict create]
    set stepping ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match -nocase "*stepping failed*" $line]} {
            set stepping $line
            continue
        }
        if {[string match -nocase "*stepping completed*" $line]} {
            set stepping ""
            continue
        }
        if {[string match -nocase "error*" $line] || [string match -nocase "*failed*" $line]} {
            error "model fit: [file tail $log] says $line"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            if {$stepping ne ""} {
                error "model fit: [file tail $log] says $stepping"
            }
            dict set values $name $value
        }
    }
    if {$stepping ne ""} {
        error "model fit: [file tail $log] says $stepping"
    }

    foreach name $required {
        if {![dict exists $values $name]} {
            error "model fit: [file tail $log] has no $name"
        }
        # refuse nan and inf as well as text
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "model fit: [file tail $log] gives $name = $value"
        }
    }
    return $values
}

# Take the samples at 2.40, 2.44 and 2.48 GHz of figure PREFIX_re_low and so on
proc model::samples {values prefix} {
    set result {}
    foreach suffix {_low "" _high} {
        lappend result [list [dict get $values ${prefix}_re$suffix] [dict get $values ${prefix}_im$suffix]]
    }
    return $result
}

# Fit a resonator to three samples at 2.40, 2.44 and 2.48 GHz, as its real
# part, a reactive part that rises with frequency (mass) and one that falls
# (spring). Both the imaginary part and its slope hold at 2.44 GHz. Where
# the slope is flatter than the spring's alone, the mass is zero and the
# spring keeps the imaginary part at 2.44 GHz alone.
proc model::resonator {samples what} {
    variable frequencies
    lassign [lmap f $frequencies {omega $f}] low centre high
    lassign $samples sample_low sample_centre sample_high

    set real [lindex $sample_centre 0]
    set imaginary [lindex $sample_centre 1]
    set slope [expr {([lindex $sample_high 1] - [lindex $sample_low 1]) / ($high - $low)}]
    set mass [expr {($slope + $imaginary / $centre) / 2}]
    if {$mass < 0} {
        set mass 0.0
    }
    set spring [expr {$centre * ($centre * $mass - $imaginary)}]
    if {$real <= 0 || $spring <= 0} {
        error "model fit: no $what gives [format %.4g%+.4gj $real $imaginary]"
    }
    list $real $mass $spring
}

# Fit a series r, l and c to three impedances
proc model::series {impedances} {
    lassign [resonator $impedances "series r, l and c"] resistance inductance elastance
    dict create r $resistance l $inductance c [expr {1 / $elastance}]
}

proc model::series_impedance {fit frequency} {
    set w [omega $frequency]
    list [dict get $fit r] [expr {$w * [dict get $fit l] - 1 / ($w * [dict get $fit c])}]
}

# Fit a parallel r, l and c to three admittances
proc model::tank {admittances} {
    lassign [resonator $admittances "parallel r, l and c"] conductance capacitance reluctance
    dict create r [expr {1 / $conductance}] l [expr {1 / $reluctance}] c $capacitance
}

proc model::tank_admittance {fit frequency} {
    set w [omega $frequency]
    list [expr {1 / [dict get $fit r]}] [expr {$w * [dict get $fit c] - 1 / ($w * [dict get $fit l])}]
}

# Voltage on the input capacitor per volt across the input, in magnitude,
# with the source resistance in series (zero for a stiff drive)
proc model::control_gain {input frequency source} {
    set w [omega $frequency]
    set loop [add [list $source 0.0] [series_impedance $input $frequency]]
    expr {1 / ($w * [dict get $input c] * [cabs $loop])}
}

# Cubic coefficient from two equal tones of control amplitude A. A
# memoryless i = gm v + gm3 v^3 gives each tone gm A + 9/4 gm3 A^3 and each
# third-order product 3/4 |gm3| A^3. The worse product sets the size of gm3,
# and the tone at 2.44 GHz against the small-signal transfer sets its sign.
proc model::cubic {gm values control} {
    set drive [dict get $values drive_amplitude]
    set amplitude [expr {$drive * $control}]
    if {$amplitude <= 0} {
        error "model fit: the two tones have no amplitude"
    }
    foreach name {tone_low tone_high} {
        if {[dict get $values $name] <= 0} {
            error "model fit: the block gives no $name"
        }
    }
    set ratio [expr {max([dict get $values product_low] / [dict get $values tone_low],
                         [dict get $values product_high] / [dict get $values tone_high])}]
    set sign [expr {[dict get $values tone_low] / $drive >= [dict get $values transfer] ? 1 : -1}]
    expr {$sign * $ratio * $gm / ($amplitude * $amplitude * (0.75 - 2.25 * $sign * $ratio))}
}

# Quintic coefficient from one tone of control amplitude A, large enough to
# compress the stage. A memoryless i = gm v + gm3 v^3 + gm5 v^5 gives the
# tone gm A + 3/4 gm3 A^3 + 5/8 gm5 A^5, against gm A at small signal.
proc model::quintic {gm gm3 values control} {
    set drive [dict get $values big_drive_amplitude]
    set amplitude [expr {$drive * $control}]
    if {$amplitude <= 0} {
        error "model fit: the single tone has no amplitude"
    }
    if {[dict get $values big_tone] <= 0} {
        error "model fit: the block gives no big_tone"
    }
    set ratio [expr {[dict get $values big_tone] / ($drive * [dict get $values transfer])}]
    expr {($gm * ($ratio - 1) - 0.75 * $gm3 * $amplitude ** 2) / (0.625 * $amplitude ** 4)}
}

# Transconductance, cubic and quintic terms and input noise of a stage whose
# output node sees the admittance total at 2.44 GHz, from the bench's
# transfer to that node and its noise density there
proc model::transconductance {values input total source noise} {
    variable frequencies
    set control [control_gain $input [lindex $frequencies 1] $source]
    set gm [expr {[dict get $values transfer] * [cabs $total] / $control}]
    set gm3 [cubic $gm $values $control]
    set gm5 [quintic $gm $gm3 $values $control]
    set vn [expr {[dict get $values $noise] * [cabs $total] / $gm}]
    dict create gm $gm gm3 $gm3 gm5 $gm5 vn $vn
}

# Stage 2 from its block bench, driven at c1 and seen at d2
proc model::fit_gain {values} {
    variable frequencies
    set centre [lindex $frequencies 1]

    set input [series [lmap y [samples $values yin] {inv $y}]]

    # Output capacitor into the load
    set zout_im [dict get $values zout_im]
    if {$zout_im >= 0} {
        error "model fit: the output branch is not capacitive ($zout_im ohm)"
    }
    set cout [expr {-1 / ([omega $centre] * $zout_im)}]
    set branches [lmap f $frequencies {
        inv [list 50.0 [expr {-1 / ([omega $f] * $cout)}]]
    }]

    set totals [samples $values yd]
    set load [tank [lmap y $totals b $branches {sub $y $b}]]
    set total [add [tank_admittance $load $centre] [lindex $branches 1]]

    dict merge [dict create input $input load $load cout $cout] \
        [transconductance $values $input $total 0.0 noise_d2]
}

# Stage 1 from its block bench, driven at rf_in and seen at d1. The stage 2
# admittance that its bench puts on d1 is taken out of the load, because the
# cascade adds stage 2's own input back.
proc model::fit_input {values gain} {
    variable frequencies
    variable source
    set centre [lindex $frequencies 1]

    set input [series [samples $values zin]]

    set next [lmap f $frequencies {inv [series_impedance [dict get $gain input] $f]}]
    set totals [samples $values yd]
    set load [tank [lmap y $totals n $next {sub $y $n}]]
    set total [add [tank_admittance $load $centre] [lindex $next 1]]

    dict merge [dict create input $input load $load] \
        [transconductance $values $input $total $source noise_d1]
}

# Write the two stage cards and the output capacitor for the cascade
proc model::cards {path input gain corner} {
    set channel [open $path w]
    puts $channel "* ZINWA model parameters at $corner"
    puts $channel "* Generated by scripts/model.tcl from the block benches at this corner."
    foreach {name stage} [list zinwa_stage1 $input zinwa_stage2 $gain] {
        set in [dict get $stage input]
        set out [dict get $stage load]
        puts $channel [format ".model %s zinwa_stage r_in=%.6g l_in=%.6g c_in=%.6g" \
            $name [dict get $in r] [dict get $in l] [dict get $in c]]
        puts $channel [format "+ gm=%.6g gm3=%.6g gm5=%.6g vn=%.6g" \
            [dict get $stage gm] [dict get $stage gm3] [dict get $stage gm5] [dict get $stage vn]]
        puts $channel [format "+ r_out=%.6g l_out=%.6g c_out=%.6g" \
            [dict get $out r] [dict get $out l] [dict get $out c]]
    }
    puts $channel [format ".param zinwa_cout=%.6g" [dict get $gain cout]]
    close $channel
}

# Resistor in series with an inductor or a capacitor, from one impedance
proc model::branch {impedance frequency} {
    lassign $impedance r x
    if {$r <= 0} {
        error "model fit: a bypass branch has no positive resistance ($r ohm)"
    }
    set omega [omega $frequency]
    if {$x >= 0} {
        return [dict create r $r l [expr {$x / $omega}] c 0]
    }
    return [dict create r $r l 0 c [expr {-1.0 / ($omega * $x)}]]
}

# Fit the bypass pi at 2.44 GHz from the Y-parameters of its block bench
proc model::fit_bypass {values} {
    variable frequencies
    foreach name {y11 y12 y21 y22} {
        set $name [lindex [samples $values bypass_$name] 1]
    }
    set mutual [list [expr {([lindex $y12 0] + [lindex $y21 0]) / 2}] \
        [expr {([lindex $y12 1] + [lindex $y21 1]) / 2}]]
    set frequency [lindex $frequencies 1]
    dict create \
        series [branch [inv [sub {0 0} $mutual]] $frequency] \
        a [branch [inv [add $y11 $mutual]] $frequency] \
        b [branch [inv [add $y22 $mutual]] $frequency]
}

# S21 in dB between 50 ohm ports, from Y-parameters
proc model::s21_db {y11 y12 y21 y22} {
    variable source
    set one {1 0}
    set z [list $source 0]
    set denominator [sub [mul [add $one [mul $y11 $z]] [add $one [mul $y22 $z]]] \
        [mul [mul $y12 $y21] [mul $z $z]]]
    set gain [mul [mul {-2 0} [mul $y21 $z]] [inv $denominator]]
    expr {20 * log10([cabs $gain])}
}

# Write the bypass card
proc model::bypass_cards {path fit corner} {
    set channel [open $path w]
    puts $channel "* ZINWA bypass model parameters at $corner"
    puts $channel "* Generated by scripts/model.tcl from the bypass block bench at this corner."
    set line ".model zinwa_bypass_fit zinwa_bypass"
    foreach branch {series a b} {
        foreach element {r l c} {
            append line [format " %s_%s=%.6g" $element $branch [dict get $fit $branch $element]]
        }
    }
    puts $channel $line
    close $channel
}

# Largest magnitude among signed differences
proc model::worst {differences} {
    if {[llength $differences] == 0} {
        error "model fit: no difference to judge"
    }
    set worst 0.0
    foreach difference $differences {
        if {![string is double -strict $difference]} {
            error "model fit: difference $difference is not a number"
        }
        if {abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
        }
    }
    return $worst
}

# Input 1 dB compression point from the gains of single tones at rising
# available powers, the first of them small enough to give the small-signal
# gain: the first crossing of a 1 dB drop, by linear interpolation between the
# two levels around it. Gain that expands before it falls is measured from
# the small-signal gain, not from its peak.
proc model::p1db {levels gains} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $gains]} {
        error "model fit: compression needs two or more levels, each with a gain"
    }
    foreach value [concat $levels $gains] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "model fit: compression level or gain $value is not a number"
        }
    }
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        if {$high <= $low} {
            error "model fit: compression levels must rise ($low then $high dBm)"
        }
    }
    set small [lindex $gains 0]
    set previous_level [lindex $levels 0]
    set previous_drop 0.0
    foreach level [lrange $levels 1 end] gain [lrange $gains 1 end] {
        set drop [expr {$small - $gain}]
        if {$drop >= 1} {
            return [expr {$previous_level + (1 - $previous_drop) * ($level - $previous_level)
                / ($drop - $previous_drop)}]
        }
        set previous_level $level
        set previous_drop $drop
    }
    error "model fit: the gain does not fall by 1 dB up to $previous_level dBm"
}

# A figure at LEVEL, by linear interpolation between the levels around it
proc model::at_level {levels values level} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $values]} {
        error "model fit: interpolation needs two or more levels, each with a value"
    }
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] \
            below [lrange $values 0 end-1] above [lrange $values 1 end] {
        if {$high <= $low} {
            error "model fit: levels must rise ($low then $high dBm)"
        }
        if {$level >= $low && $level <= $high} {
            return [expr {$below + ($above - $below) * ($level - $low) / ($high - $low)}]
        }
    }
    error "model fit: $level dBm lies outside [lindex $levels 0] to [lindex $levels end] dBm"
}

# The largest input at which a sweep's largest device voltage is within
# LIMIT: {at LEVEL} at the first crossing, by linear interpolation, {below
# FIRST} if the first level already exceeds it and {above LAST} if no level
# does
proc model::rating {levels peaks limit} {
    if {[llength $levels] < 1 || [llength $levels] != [llength $peaks]} {
        error "model fit: a rating needs one or more levels, each with a voltage"
    }
    foreach value [concat $levels $peaks] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "model fit: rating level or voltage $value is not a number"
        }
    }
    if {[lindex $peaks 0] > $limit} {
        return [list below [lindex $levels 0]]
    }
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] \
            below [lrange $peaks 0 end-1] above [lrange $peaks 1 end] {
        if {$high <= $low} {
            error "model fit: levels must rise ($low then $high dBm)"
        }
        if {$above > $limit} {
            return [list at [expr {$low + ($limit - $below) * ($high - $low) / ($above - $below)}]]
        }
    }
    return [list above [lindex $levels end]]
}
