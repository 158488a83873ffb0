# Preset replica on the extracted core

On the first extraction of the drawn core (its fingers merged), the wells
released by the start-up switch landed far above their .op potentials at the
fast corners, and the preset_gain_shift row (at most 0.5 dB) was missed at
ff_cold. On the schematic the same replica landed within 68 mV at ff_cold.

Every figure below comes from the extracted core, from
`signoff sim signoff/zinwa.toml wells --corner CORNER --samples 0`.

## Before: replica M1 at 1/36 and M2 at 1/18

| Corner | .op pw1 (V) | Released pw1 (V) | preset_error_mv | s21_shift_db |
|---|---|---|---|---|
| ff_cold | 0.179 | 0.483 | 304.2 | 0.761 |
| ff_hot | 0.020 | 0.206 | 186.9 | 0.455 |
| ss_hot | 0.171 | 0.244 | 78.5 | 0.192 |
| ss_cold | 0.611 | 0.626 | 14.5 | 0.025 |

## Attempt 1: replica M1 and M2 both at 1/18

Mq1 doubled to four 5 um fingers, so that the replica's M1 and M2 copies run
at the stage's current densities (94 uA more supply current). Kept, because it
is the best at the failing corner.

| Corner | .op pw1 (V) | Released pw1 (V) | preset_error_mv | s21_shift_db |
|---|---|---|---|---|
| ff_cold | 0.179 | 0.465 | 285.7 | 0.714 |
| ff_hot | 0.020 | 0.197 | 178.0 | 0.429 |
| tt | 0.462 | 0.455 | 7.2 | 0.024 |
| ss_hot | 0.171 | 0.260 | 94.1 | 0.234 |
| ss_cold | 0.611 | 0.626 | 14.5 | 0.025 |

A check with the follower input gates fed from an ideal copy of the replica
well, in a scratch copy of the ff_cold run, left the released well at 0.466 V,
so gate leakage of the followers does not lift the replica.

## Attempt 2: enable nets moved away from the replica tub

A transient of the same scratch run showed the replica well at 0.216 V, its
own .op, until en rose, and at 0.466 V from then on. The extraction had put
34 fF between en and dnwq, whose tracks lay side by side in the channel above
the resistors and whose trunks stood in neighbouring columns. The channel now
puts en and tm next to the resistors and the well nets at its far side, and
the well trunks take the first columns of the spine, with vss and vdd between
them and the enable nets. The row is met.

| Corner | .op pw1 (V) | Released pw1 (V) | preset_error_mv | s21_shift_db |
|---|---|---|---|---|
| ff_cold | 0.179 | 0.238 | 58.8 | 0.115 |
| ff_hot | 0.020 | 0.072 | 53.5 | 0.114 |
| tt | 0.462 | 0.446 | 17.0 | 0.061 |
| ss_hot | 0.171 | 0.159 | 12.0 | 0.021 |
| ss_cold | 0.611 | 0.623 | 12.1 | 0.015 |

## On the present design

The tables above were made on commit 69f7df8. Since then the circuit has gained the board-ready changes: the RF pads' ESD returns (rf_in to vss, rf_out to vss_dec), the broad output match (6 nH Ld2, 5 um Ct2, 17 um Cout, 580 ohm Rsh, Rd1 at 2.25 um), Ls at 1.1 nH and Lg at 5.5 nH, stage 1's cascode gate decoupling and diode on the vss_in pad through a new core port, Cc1h to vss behind the 440 ohm Rh, and last the 3 nH Ltie from vss_dec to vss with Ld2 at 5.75 nH. While Rh was drawn in the resistor row, its tracks ran beside the replica well's in the channel above it and the preset error rose to 120 mV at ff_hot; Rh now ends the capacitor row. The sign-off run of commit def2503 (extracted core and mode cell, CI on a clean clone) gives preset_gain_shift 0.042 dB at tt and 0.100 dB worst (ff_hot), and preset_error_mismatch 9.1 to 21.6 mV over the ten samples at tt. The attempts above were not run again.

Commit 9a3c493 lengthened Mb2 and commit 6b70fff took it back, so the netlists and layout from 6b70fff to 8f30f0b are those of commit 4fb54ed (`git diff 4fb54ed 6b70fff -- spice layout` is empty). On the present netlists: commit 8586f8c changed the mode cell's wake-up delay alone (the delay capacitor on the rail through 10 kohm, the trickle's diode at 3 um), a branch that carries no signal and rests at vss in amplify. Against commit 8f30f0b, `signoff sim signoff/zinwa.toml` of the sparam, stability, package, package_bypass, supply, kick, twotone, conventional and bypass benches at tt and ff_cold moved S11, S21 and S22 by at most 0.01 dB, mu by under 0.0001, the two-tone IIP3 by 0.001 dB, the supply rejection by at most 0.05 dB and the conventional bench's isolation by at most 0.13 dB (ff_cold). The wells bench of the sign-off run of commit 10ac501 gives a preset shift of 0.02 to 0.10 dB over the corners. The runs of this record were not made again.

Commit 73ae929 added the mode cell's supply-rise hold (five devices on its wake-up delay, off at the operating point and carrying no signal) and redrew the mode cell. Against the CI run of commit af7d023, the spec stage of the sign-off run of commit 9b652c3 moved S11, S21 and S22 by at most 0.07 dB (the package bench's S22 at tt), mu by under 0.00001, the model's IIP3 by 0.01 dB, the package bench's supply rejection by at most 0.27 dB and the conventional bench's isolation by at most 0.63 dB (ff_cold). The runs of this record were not run again.
