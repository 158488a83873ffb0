# Model fit tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
source [file join [file dirname $here] scripts model_fit.tcl]
set cases [file join $here cases model]
set pi 3.141592653589793

proc relative {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$actual is not within [expr {100 * $tolerance}]% of $expected"
}

# Impedance of a series r, l, c and admittance of a parallel one, {re im}
proc seriesZ {r l c f} {
    set w [expr {2 * $::pi * $f}]
    list $r [expr {$w * $l - 1 / ($w * $c)}]
}

proc tankY {r l c f} {
    set w [expr {2 * $::pi * $f}]
    list [expr {1.0 / $r}] [expr {$w * $c - 1 / ($w * $l)}]
}

proc invert {z} {
    lassign $z re im
    set norm [expr {$re * $re + $im * $im}]
    list [expr {$re / $norm}] [expr {-$im / $norm}]
}

proc magnitude {z} {
    expr {hypot([lindex $z 0], [lindex $z 1])}
}

# Store a complex figure at 2.40, 2.44 and 2.48 GHz under its bench names
proc sampled {values prefix samples} {
    foreach suffix {_low "" _high} sample $samples {
        dict set values ${prefix}_re$suffix [lindex $sample 0]
        dict set values ${prefix}_im$suffix [lindex $sample 1]
    }
    return $values
}

# Two equal tones of control amplitude A through a memoryless cubic stage
# give each tone gm A + 9/4 gm3 A^3 and each product 3/4 |gm3| A^3, scaled
# here to the bench's output. The product above the tones is set 6 dB lower,
# as the transistors give it, so the lower one is the worse.
proc twoTones {name drive transfer gm gm3 amplitude} {
    upvar 1 $name values
    set scale [expr {$drive * $transfer / $gm}]
    set tone [expr {$scale * ($gm + 2.25 * $gm3 * $amplitude * $amplitude)}]
    set product [expr {$scale * 0.75 * abs($gm3) * $amplitude * $amplitude}]
    dict set values tone_low $tone
    dict set values tone_high $tone
    dict set values product_low $product
    dict set values product_high [expr {$product / 2}]
}

# One tone of drive amplitude through a memoryless stage with cubic and
# quintic terms gives gm A + 3/4 gm3 A^3 + 5/8 gm5 A^5 at the control
# amplitude A, scaled to the bench's output as the two tones are.
proc oneTone {name drive transfer gm gm3 gm5 control} {
    upvar 1 $name values
    set amplitude [expr {$drive * $control}]
    set scale [expr {$drive * $transfer / $gm}]
    dict set values big_drive_amplitude $drive
    dict set values big_tone [expr {$scale * ($gm + 0.75 * $gm3 * $amplitude ** 2
        + 0.625 * $gm5 * $amplitude ** 4)}]
}

# Stage 2 with a known input, load, output capacitor, gm, cubic term and
# noise, as its block bench would print it. Each tone of 40 mV at c1
# reaches the input capacitor as amplitude * control. The fit holds each
# network exactly at 2.44 GHz but its parts only to the three-point slope,
# and gm is referred to the fitted input capacitor, so the parts and gm come
# back within 0.1 to 2%.
set frequencies {2.40e9 2.44e9 2.48e9}
set stage2 {r 8.0 l 0.5e-9 c 0.26e-12 gm 0.012 gm3 0.04 gm5 -2.0 vn 1.6e-9 load_r 500.0 load_l 4e-9 load_c 0.6e-12 cout 0.59e-12}
proc stage2Values {} {
    global stage2 frequencies pi
    dict with stage2 {}
    set values {}
    set values [sampled $values yin [lmap f $frequencies {invert [seriesZ $r $l $c $f]}]]
    set totals {}
    foreach f $frequencies {
        set w [expr {2 * $pi * $f}]
        lassign [tankY $load_r $load_l $load_c $f] gre gim
        lassign [invert [list 50.0 [expr {-1 / ($w * $cout)}]]] bre bim
        lappend totals [list [expr {$gre + $bre}] [expr {$gim + $bim}]]
    }
    set values [sampled $values yd $totals]
    set w [expr {2 * $pi * 2.44e9}]
    dict set values zout_re 0.0
    dict set values zout_im [expr {-1 / ($w * $cout)}]

    set control [expr {1 / ($w * $c * [magnitude [seriesZ $r $l $c 2.44e9]])}]
    set total [magnitude [lindex $totals 1]]
    set transfer [expr {$gm * $control / $total}]
    set amplitude [expr {0.04 * $control}]
    dict set values transfer $transfer
    dict set values drive_amplitude 0.04
    twoTones values 0.04 $transfer $gm $gm3 $amplitude
    oneTone values 0.15 $transfer $gm $gm3 $gm5 $control
    dict set values noise_d2 [expr {$vn * $gm / $total}]
    return $values
}

test model_fit-1.1 {stage 2 input, load and output capacitor come back} -body {
    set fit [model::fit_gain [stage2Values]]
    set result {}
    foreach {key expected} [list r [dict get $stage2 r] l [dict get $stage2 l] c [dict get $stage2 c]] {
        lappend result [relative [dict get $fit input $key] $expected 1e-2]
    }
    foreach {key name} {r load_r l load_l c load_c} {
        lappend result [relative [dict get $fit load $key] [dict get $stage2 $name] 1e-2]
    }
    lappend result [relative [dict get $fit cout] [dict get $stage2 cout] 1e-6]
} -result {ok ok ok ok ok ok ok}

test model_fit-1.2 {stage 2 gm, cubic term and noise come back} -body {
    set fit [model::fit_gain [stage2Values]]
    list [relative [dict get $fit gm] [dict get $stage2 gm] 1e-3] \
        [relative [dict get $fit gm3] [dict get $stage2 gm3] 1e-3] \
        [relative [dict get $fit vn] [dict get $stage2 vn] 1e-3]
} -result {ok ok ok}

test model_fit-1.5 {stage 2 quintic term comes back} -body {
    relative [dict get [model::fit_gain [stage2Values]] gm5] [dict get $stage2 gm5] 1e-3
} -result ok

test model_fit-1.6 {a single tone above the small-signal gain gives a positive quintic term} -body {
    set values [stage2Values]
    dict set values big_tone [expr {1.2 * [dict get $values transfer] * 0.15}]
    expr {[dict get [model::fit_gain $values] gm5] > 0}
} -result 1

test model_fit-1.7 {a block with no single tone} -body {
    set values [stage2Values]
    dict set values big_tone 0
    catch {model::fit_gain $values} message
    string match "*no big_tone*" $message
} -result 1

test model_fit-1.3 {compressed tones give a negative cubic term} -body {
    set values [stage2Values]
    dict set values tone_low [expr {0.99 * [dict get $values transfer] * 0.04}]
    expr {[dict get [model::fit_gain $values] gm3] < 0}
} -result 1

test model_fit-1.4 {worse product above the tones} -body {
    set values [stage2Values]
    set low [dict get $values product_low]
    dict set values product_low [dict get $values product_high]
    dict set values product_high $low
    relative [dict get [model::fit_gain $values] gm3] [dict get $stage2 gm3] 1e-3
} -result ok

# Stage 1 behind the 50 ohm source, with the admittance of stage 2's input
# on d1 beside its own load
set stage1 {r 34.0 l 5.4e-9 c 0.81e-12 gm 0.031 gm3 -0.05 gm5 -1.5 vn 0.77e-9 load_r 140.0 load_l 8.1e-9 load_c 0.31e-12}
proc stage1Values {} {
    global stage1 stage2 frequencies pi
    dict with stage1 {}
    set values {}
    set values [sampled $values zin [lmap f $frequencies {seriesZ $r $l $c $f}]]
    set totals {}
    foreach f $frequencies {
        lassign [tankY $load_r $load_l $load_c $f] gre gim
        lassign [invert [seriesZ [dict get $stage2 r] [dict get $stage2 l] [dict get $stage2 c] $f]] nre nim
        lappend totals [list [expr {$gre + $nre}] [expr {$gim + $nim}]]
    }
    set values [sampled $values yd $totals]

    set w [expr {2 * $pi * 2.44e9}]
    lassign [seriesZ $r $l $c 2.44e9] zre zim
    set control [expr {1 / ($w * $c * hypot($zre + 50, $zim))}]
    set total [magnitude [lindex $totals 1]]
    set transfer [expr {$gm * $control / $total}]
    set amplitude [expr {11.25e-3 * $control}]
    dict set values transfer $transfer
    dict set values drive_amplitude 11.25e-3
    twoTones values 11.25e-3 $transfer $gm $gm3 $amplitude
    oneTone values 112.5e-3 $transfer $gm $gm3 $gm5 $control
    dict set values noise_d1 [expr {$vn * $gm / $total}]
    return $values
}

test model_fit-2.1 {stage 1 comes back with stage 2 taken out of its load} -body {
    set fit [model::fit_input [stage1Values] [model::fit_gain [stage2Values]]]
    set result {}
    foreach key {r l c} {
        lappend result [relative [dict get $fit input $key] [dict get $stage1 $key] 1e-2]
    }
    foreach {key name} {r load_r l load_l c load_c} {
        lappend result [relative [dict get $fit load $key] [dict get $stage1 $name] 2e-2]
    }
    foreach key {gm gm3 gm5 vn} {
        lappend result [relative [dict get $fit $key] [dict get $stage1 $key] 1e-2]
    }
    set result
} -result {ok ok ok ok ok ok ok ok ok ok}

# A stage of gm 40 mS and gm3 -5.333 A/V^3 has its intercept where the
# control amplitude is sqrt(4/3 * gm / |gm3|) = 0.1 V. Its input is matched
# with Q = 1, so the control amplitude equals the source EMF, and 0.1 V EMF
# is 0.01 / 400 W available, -16.0 dBm. Each -35 dBm tone (11.25 mV) gives
# 40m * A - 9/4 * 5.333 * A^3 at the output into 25 ohm, and each product
# 3/4 * 5.333 * A^3, which extrapolate to -16.2 dBm from -35 dBm.
set amplitude 11.25e-3
set tone [expr {(0.04 * $amplitude - 2.25 * 5.333333 * pow($amplitude, 3)) * 25}]
set product [expr {0.75 * 5.333333 * pow($amplitude, 3) * 25}]
set gain [expr {20 * log10(2 * $tone / $amplitude)}]
set intercept [expr {-35 + 10 * log10($tone / $product)}]

# Compile the model beside the start-up file that the decks read
if {[auto_execok openvaf] eq ""} {
    puts stderr "openvaf is not on PATH"
    exit 1
}
exec openvaf [file join [file dirname $here] model zinwa_lna.va] -o [file join $scratch zinwa_lna.osdi] >& [file join $scratch openvaf.log]
set initFile [open [file join $scratch .spiceinit] a]
puts $initFile "osdi [file join $scratch zinwa_lna.osdi]"
close $initFile

test model_fit-3.1 {intercept of the compiled stage with a known cubic term} -body {
    near [deckFigure [file join $cases cubic.cir] iip3_dbm] $intercept 0.05
} -result ok

test model_fit-3.2 {compression of the tones by the cubic term} -body {
    near [deckFigure [file join $cases cubic.cir] gain_db] $gain 0.05
} -result ok

test model_fit-4.1 {worst of a larger negative and a smaller positive error} -body {
    model::worst {0.1 -0.3}
} -result 0.3

test model_fit-4.2 {worst of a larger negative error given last} -body {
    model::worst {-0.3 0.1}
} -result 0.3

test model_fit-4.3 {worst of a larger positive error given first} -body {
    model::worst {0.3 -0.1}
} -result 0.3

test model_fit-4.4 {no error to judge} -body {
    model::worst {}
} -returnCodes error -match glob -result {*no difference*}

test model_fit-4.5 {garbled error} -body {
    model::worst {0.1 abc}
} -returnCodes error -match glob -result {*not a number*}

test model_fit-5.1 {block log without a figure} -body {
    model::figures [file join $cases missing.log] {yd_re yd_im}
} -returnCodes error -match glob -result {*has no yd_im*}

test model_fit-5.2 {block log with a garbled figure} -body {
    model::figures [file join $cases garbled.log] {yd_re yd_im}
} -returnCodes error -match glob -result {*gives yd_re = nan*}

test model_fit-5.3 {block log with an error} -body {
    model::figures [file join $cases refused.log] {yd_re yd_im}
} -returnCodes error -match glob -result {*says Error*}

test model_fit-5.4 {block log with a failed measure} -body {
    model::figures [file join $cases failed_measure.log] {yd_re yd_im}
} -returnCodes error -match glob -result {*failed!*}

test model_fit-5.5 {no block log} -body {
    model::figures [file join $cases absent.log] {yd_re}
} -returnCodes error -match glob -result {*no log*}

test model_fit-5.6 {load that no parallel r, l and c gives} -body {
    set values [stage2Values]
    dict set values yd_re -1e-3
    model::fit_gain $values
} -returnCodes error -match glob -result {*no parallel r, l and c*}

test model_fit-5.7 {good block log} -body {
    dict get [model::figures [file join $cases good.log] {yd_re yd_im}] yd_im
} -result 8.0510353574e-04

test model_fit-5.8 {operating point that true gmin stepping completes} -body {
    dict get [model::figures [file join $cases stepped.log] {yd_re yd_im}] yd_re
} -result 5.4093356534e-03

test model_fit-5.9 {figures after every stepping failed} -body {
    model::figures [file join $cases unstepped.log] {yd_re yd_im}
} -returnCodes error -match glob -result {*says Warning: Source stepping failed}

test model_fit-5.10 {failed stepping that nothing completes at the end of the log} -body {
    model::figures [file join $cases stepped_last.log] {yd_re yd_im}
} -returnCodes error -match glob -result {*says Warning: Dynamic gmin stepping failed}

# A pi of a 6 ohm series resistor with 0.1 nH, 40 ohm with 6 nH at port a and
# 40 ohm with 0.75 pF at port b, as Y-parameters at the three frequencies
proc bypassValues {ra} {
    set values [dict create]
    set samples [dict create]
    foreach f $::model::frequencies {
        set series [invert [seriesZ 6 0.1e-9 1e12 $f]]
        set a [invert [seriesZ $ra 6e-9 1e12 $f]]
        set b [invert [seriesZ 40 1e-18 0.75e-12 $f]]
        set mutual [list [expr {-[lindex $series 0]}] [expr {-[lindex $series 1]}]]
        dict lappend samples y11 [list [expr {[lindex $a 0] + [lindex $series 0]}] \
            [expr {[lindex $a 1] + [lindex $series 1]}]]
        dict lappend samples y22 [list [expr {[lindex $b 0] + [lindex $series 0]}] \
            [expr {[lindex $b 1] + [lindex $series 1]}]]
        dict lappend samples y12 $mutual
        dict lappend samples y21 $mutual
    }
    foreach name {y11 y12 y21 y22} {
        set values [sampled $values bypass_$name [dict get $samples $name]]
    }
    return $values
}

test model_fit-6.1 {bypass series branch} -body {
    set fit [model::fit_bypass [bypassValues 40]]
    list [relative [dict get $fit series r] 6 1e-6] [relative [dict get $fit series l] 0.1e-9 1e-3]
} -result {ok ok}

test model_fit-6.2 {bypass shunt branches, inductive at a and capacitive at b} -body {
    set fit [model::fit_bypass [bypassValues 40]]
    list [relative [dict get $fit a l] 6e-9 1e-3] [dict get $fit a c] \
        [relative [dict get $fit b c] 0.75e-12 1e-3] [dict get $fit b l]
} -result {ok 0 ok 0}

test model_fit-6.3 {S21 of a series resistor between 50 ohm ports} -body {
    near [model::s21_db {0.1 0} {-0.1 0} {-0.1 0} {0.1 0}] [expr {20 * log10(100.0 / 110)}] 1e-9
} -result ok

test model_fit-6.4 {bypass branch with a negative resistance} -body {
    model::fit_bypass [bypassValues -40]
} -returnCodes error -match glob -result "*no positive resistance*"

test model_fit-6.5 {bypass log without y22} -body {
    model::figures [file join $cases good.log] {bypass_y22_re}
} -returnCodes error -match glob -result "*has no bypass_y22_re*"

# A gain of 20 dB that expands by 0.5 dB at -20 dBm and falls 0.5 dB a step
# after: the drop from 20 dB is 0.2 at -14 and 1.4 at -12 dBm, so P1dB is
# -14 + 2 * 0.8 / 1.2 dBm
test model_fit-7.1 {P1dB between the levels around a 1 dB drop, after expansion} -body {
    near [model::p1db {-40 -20 -16 -14 -12} {20 20.5 20.3 19.8 18.6}] [expr {-14 + 2 * 0.8 / 1.2}] 1e-9
} -result ok

test model_fit-7.2 {P1dB of a sweep that never drops 1 dB} -body {
    model::p1db {-40 -20 -10} {20 19.8 19.5}
} -returnCodes error -match glob -result "*does not fall by 1 dB up to -10 dBm*"

test model_fit-7.3 {P1dB of levels that do not rise} -body {
    model::p1db {-40 -10 -20} {20 18 17}
} -returnCodes error -match glob -result "*must rise*"

test model_fit-7.4 {P1dB of a garbled gain} -body {
    model::p1db {-40 -10} {20 nan}
} -returnCodes error -match glob -result "*not a number*"

test model_fit-7.5 {P1dB of a lone level} -body {
    model::p1db {-40} {20}
} -returnCodes error -match glob -result "*two or more levels*"

test model_fit-8.1 {a figure between two levels} -body {
    near [model::at_level {-12 -10 -8} {1.5 1.7 2.1} -9] 1.9 1e-9
} -result ok

test model_fit-8.2 {a figure outside the levels} -body {
    model::at_level {-12 -10} {1.5 1.7} -7
} -returnCodes error -match glob -result "*outside*"

test model_fit-9.1 {rating at the first crossing of the limit} -body {
    lassign [model::rating {-12 -10 -8 -6} {1.5 1.8 2.1 1.9} 1.95] where level
    list $where [near $level -9 1e-9]
} -result {at ok}

test model_fit-9.2 {rating with a higher voltage earlier in the sweep} -body {
    lassign [model::rating {-12 -10 -8} {1.5 2.0 1.6} 1.95] where level
    list $where [near $level [expr {-12 + 2 * 0.45 / 0.5}] 1e-9]
} -result {at ok}

test model_fit-9.3 {rating over the first level} -body {
    model::rating {-10 -8} {2.0 2.2} 1.95
} -result {below -10}

test model_fit-9.4 {rating under the limit throughout} -body {
    model::rating {-10 -8} {1.0 1.2} 1.95
} -result {above -8}

test model_fit-9.5 {rating of a garbled voltage} -body {
    model::rating {-10 -8} {1.0 x} 1.95
} -returnCodes error -match glob -result "*not a number*"

cleanupTests
