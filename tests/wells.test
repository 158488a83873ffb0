# Well measurement tests

source [file join [file dirname [file normalize [info script]]] deck_lib.tcl]
set cases [file join $here cases wells]

# Gain 10 * (1 + v(pw1) - 0.4) at 0.4 V and at the 0.5 V preset
set s21_op [expr {20 * log10(10.0)}]
set s21_release [expr {20 * log10(11.0)}]

# The open switch and the free forcing path each leak 1e-4 of the well's own
# conductance, so the wells sit within 0.1 mV of their rest potential.
test wells-1.1 {wells sit at their rest potential} -body {
    near [deckFigure [file join $cases first_well_worst.cir] vpw1] 0.4 1e-4
} -result ok

test wells-1.2 {S21 at the .op follows the stand-in gain} -body {
    near [deckFigure [file join $cases first_well_worst.cir] s21_op_db] $s21_op 1e-3
} -result ok

test wells-1.3 {release potential is the preset} -body {
    near [deckFigure [file join $cases first_well_worst.cir] vpw1_release] 0.5 2e-3
} -result ok

test wells-1.4 {shift between the preset and the .op} -body {
    near [deckFigure [file join $cases first_well_worst.cir] s21_shift_db] \
        [expr {$s21_release - $s21_op}] 0.02
} -result ok

test wells-1.5 {slope of the forced well is the leak conductance} -body {
    near [deckFigure [file join $cases first_well_worst.cir] slope_pw2] 1e-10 1e-13
} -result ok

# gmin ratio is 1e-17 * 13 over the smaller leak conductance, 1e-11 S
foreach {number file} {2.1 first_well_worst.cir 2.2 second_well_worst.cir} {
    test wells-$number "least leaking well sets the gmin ratio in $file" -body {
        near [deckFigure [file join $cases $file] gmin_ratio] 1.3e-5 1e-8
    } -result ok
}

test wells-2.3 {forcing at the .op reproduces the free S21} -body {
    near [deckFigure [file join $cases first_well_worst.cir] forcing_error_db] 0 1e-4
} -result ok

test wells-3.1 {missing preset net gives no shift} -body {
    deckRefuses [file join $cases no_preset.cir] s21_shift_db
} -result ok

test wells-3.2 {missing preset net gives no preset error} -body {
    deckRefuses [file join $cases no_preset.cir] preset_error_mv
} -result ok

test wells-3.3 {missing Rd1 gives no stage 1 current} -body {
    deckRefuses [file join $cases no_loads.cir] stage1_ma
} -result ok

test wells-3.4 {missing Ld2 gives no stage 2 current} -body {
    deckRefuses [file join $cases no_loads.cir] stage2_ma
} -result ok

foreach name {stage1_ma stage2_ma preset_error_mv} {
    test wells-3.5-$name "failed .op gives no $name" -body {
        deckRefuses [file join $cases failed_op.cir] $name
    } -result ok
}

# Stage 1 sinks 3 mA, of which the 30 ohm Rd1 carries 0.75 mA and the 10 ohm
# coil 2.25 mA, so a dropped or reversed Rd1 reads 2.25 or 1.5 mA.
test wells-4.1 {stage 1 current is the sum of Ld1 and Rd1} -body {
    near [deckFigure [file join $cases first_well_worst.cir] stage1_ma] 3.0 1e-3
} -result ok

test wells-4.2 {stage 2 current is the Ld2 current} -body {
    near [deckFigure [file join $cases first_well_worst.cir] stage2_ma] 1.2 1e-3
} -result ok

# The wells rest at 0.4 V. The first deck presets them 100 and 50 mV above,
# the second 100 mV above and 150 mV below.
foreach {number file expected} {
    5.1 first_well_worst.cir 100
    5.2 second_well_worst.cir 150
} {
    test wells-$number "farthest preset sets the preset error in $file" -body {
        near [deckFigure [file join $cases $file] preset_error_mv] $expected 0.1
    } -result ok
}

cleanupTests
