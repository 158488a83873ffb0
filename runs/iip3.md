# Input intercept attempts

The specification's stretch row iip3 asks for an input third-order intercept of at least -12 dBm, from the model. The model (model/zinwa_lna.va) takes each stage's cubic term from a two-tone transient of its block bench, with the worse of the two third-order products, and its intercept from a two-tone transient of the cascade (two tones of -35 dBm at 2.44 and 2.45 GHz, extrapolated from -35 dBm). Every figure below comes from the model bench (`signoff sim signoff/zinwa.toml model --samples 0`) on the extracted core, unless it says transistors, which means the two-tone bench on the extracted core (runs/two_tone.md).

Both stages expand. At tt the fitted gm3 is +0.19 A/V^3 for stage 1 and +0.061 A/V^3 for stage 2 (gm 31.6 mS and 12.1 mS). Referred to the source, stage 2 gives about nine tenths of the third-order term, because stage 1 drives it with about 11 dB of voltage gain. The transistors' products are not equal: the one below the tones is 4 to 7 dB above the one above, so a memoryless cubic fitted to the worse product gives an intercept within 0.7 dB of the transistors' worse side (tt -13.53 against -13.18 dBm, ss_hot -13.25 against -12.56 dBm, ff_hot -9.02 against -9.02 dBm).

## Attempt 1: Rd1 from 170 to 142 ohm (kept)

Rd1 went from 5.73 um by 1.8 um to 1.5 um, which loads the stage 1 tank harder and lowers the drive into stage 2.

| Corner | IIP3, model (dBm) | S21 at 2.44 GHz, transistors (dB) | NF, transistors (dB) |
|---|---|---|---|
| tt | -13.53 | 16.83 | 3.15 |
| ss_hot | -13.25 | 16.32 | 3.62 |
| ss_cold | -14.54 | 17.52 | 2.46 |
| ff_cold | -11.43 | 18.71 | 2.15 |
| ff_hot | -9.02 | 14.99 | 3.81 |

On the transistors the intercept at tt rose from -13.85 dBm (Rd1 170 ohm) to -13.18 dBm. The row is still missed at tt, ss_hot and ss_cold, by 2.54 dB at ss_cold. This design is kept.

## Attempt 2: Rd1 down to 113 ohm

Rd1 at 5.73 um by 1.2 um.

| Corner | IIP3, model (dBm) | S21 at 2.44 GHz, transistors (dB) | NF, transistors (dB) |
|---|---|---|---|
| tt | -12.75 | 16.05 | 3.28 |
| ss_hot | -12.48 | 15.55 | 3.75 |
| ss_cold | -13.80 | 16.77 | 2.56 |
| ff_cold | -10.68 | 17.92 | 2.26 |
| ff_hot | -8.26 | 14.18 | 4.00 |

The intercept gains about 0.75 dB for 0.8 dB of gain and 0.2 dB of noise figure at ff_hot. Reaching -12 dBm at ss_cold this way would take about 2.5 dB more, near 80 ohm, with the noise figure at ff_hot near 4.4 dB against the specification's 4.5 dB. Not kept.

## Attempt 3: more stage 2 current, with Rd1 at 100 ohm

The stage 2 mirror output Mp2 was widened in a scratch copy of the extracted netlist, from 30 to 45 units (W = 180 um, nf = 45) and then to 60 units, which raises the stage 2 current to 1.5 and 2 times 1.15 mA. Rd1 was set to 5.73 um by 1.06 um (100 ohm) to take back some of the gain. The core was not redrawn for this.

| Corner | IIP3, 45 units (dBm) | IIP3, 60 units (dBm) | S21 at 2.44 GHz, 60 units (dB) | NF, 60 units (dB) |
|---|---|---|---|---|
| tt | -10.28 | -9.36 | 19.57 | 3.13 |
| ss_hot | -9.57 | not run | not run | not run |
| ss_cold | -12.67 | -12.47 | 19.92 | 2.46 |
| ff_hot | -6.68 | -6.44 | 17.36 | 3.83 |

With 60 units stage 2 compresses (gm3 -0.10 A/V^3 at ss_cold), and stage 1's own expansion (+0.30 A/V^3 at ss_cold) then holds the intercept under -12 dBm at ss_cold. The 60-unit design would draw about 6.1 mA at tt (an estimate, 4.99 mA plus the added 1.15 mA) against the specification's 6.5 mA. Not kept.

## On the package ground plan

The ground pins moved Ls from 1 nH to 1.3 nH (a 0.8 nH coil and the 0.5 nH vss_in bond), which lowers stage 1's gain, and the output match and the supply choke changed with them. These are no attempt at the row, but they move it. The figures come from `signoff run signoff/zinwa.toml` on the extracted core of the landed design.

| Corner | IIP3, model (dBm) | S21 at 2.44 GHz, transistors (dB) | NF, transistors (dB) |
|---|---|---|---|
| tt | -12.89 | 16.29 | 3.31 |
| ss_hot | -12.52 | 16.02 | 3.77 |
| ss_cold | -13.90 | 17.08 | 2.61 |
| ff_cold | -10.85 | 17.41 | 2.30 |
| ff_hot | -8.48 | 13.85 | 4.02 |

The intercept rose by 0.64 dB at ss_cold and at tt, for 0.54 dB less S21 at tt and 0.21 dB more noise figure at ff_hot. The row is still missed by 1.90 dB at ss_cold. On the transistors (runs/two_tone.md, renewed on this design) the worse side gives -12.15 dBm at tt, -11.64 dBm at ss_hot and -8.99 dBm at ff_hot, so the model stays 0.7 to 0.9 dB under the transistors at tt and ss_hot and 0.5 dB over them at ff_hot.

## Attempts of a second kind: a second stage that stays linear

The attempts below leave stage 1's gain alone and change how stage 2 makes its third-order term. Attempt 4 and the first part of attempt 5 were run on scratch copies of the extracted netlist and the passives, with the schematic edited to match, and were not redrawn. Each figure there is from the model bench (`signoff sim signoff/zinwa.toml model --samples 0`) on that copy, unless it says otherwise. The MIM versions of attempt 5 and attempt 6 were built and extracted. The block bench of stage 2 (benches/model_gain.spice) gives its products as dBc of the tone at d2 for 40 mV per tone at c1.

### Attempt 4: stage 2 at the current density of its cubic null

A DC sweep of M3 alone (120 um, its source and well at 0 V) puts the zero of its third derivative at 1.81 mA at tt, 1.75 mA at ss_hot, 1.43 mA at ss_cold, 1.62 mA at ff_cold and 1.98 mA at ff_hot. The stage 2 mirror output Mp2 was widened from 30 to 36, 42 and 48 units, which raises M3 from 1.15 mA to 1.37, 1.60 and 1.84 mA.

| Corner | IIP3, 36 units (dBm) | IIP3, 42 units (dBm) | IIP3, 48 units (dBm) |
|---|---|---|---|
| tt | -11.92 | -11.41 | -11.36 |
| ss_hot | -10.98 | -10.37 | -10.69 |
| ss_cold | -13.36 | -13.36 | -13.54 |
| ff_cold | -10.55 | -10.85 | -11.20 |
| ff_hot | -7.60 | -7.26 | -7.96 |

NF at ff_hot (transistors) was 3.94, 3.88 and 3.84 dB, S21 at tt 17.41, 18.31 and 19.05 dB, and Idd at tt 5.71 mA with 48 units (startup bench). Stage 2's fitted cubic term at ss_cold stayed at +0.070 to +0.085 A/V^3. In the amplifier's stage 2 block bench, the worse product at ss_cold stayed at -45.1 to -45.5 dBc from 30 to 48 units, while a copy of stage 2 on its own, with its well on a fixed potential, fell to -62 dBc near 1.4 mA. Two causes were ruled out on the block bench: more drain-source voltage for M3 (Mb2 from 3 to 12 um long, 0.36 to 0.77 V) gained 3 dB at most, and pw2 tied to ground at DC through 1 ohm gained under 3 dB. A capacitor from pw2 to ground of 10 pF or 1 nF, which holds the well at RF and leaves it floating at DC, gained 5 to 7 dB at every corner. The floating well follows the signal through the junction capacitances of M3 and M4, and its body effect adds a cubic term that no bias current cancels. Not kept.

### Attempt 5: stage 2's well held at RF

A capacitor from pw2 to vss, which holds the well at M3's source at RF and leaves it floating at DC. First an ideal 10 pF in a scratch copy of the passives, at the stage 2 current of the design and with 36 units:

| Corner | IIP3, 30 units (dBm) | IIP3, 36 units (dBm) | IIP3, 36 units, Rd1 170 ohm (dBm) | IIP3, 36 units, Rd1 198 ohm (dBm) |
|---|---|---|---|---|
| tt | -11.80 | -9.66 | -10.35 | -10.97 |
| ss_hot | -12.17 | -9.65 | -10.35 | -10.97 |
| ss_cold | -11.89 | -10.41 | -11.08 | -11.67 |
| ff_cold | -8.61 | -8.89 | -9.55 | -7.46 |
| ff_hot | -7.09 | -5.65 | -6.28 | -6.86 |
| NF at ff_hot, transistors (dB) | 4.04 | 3.96 | 3.79 | 3.66 |
| S21 at 2.44 GHz at tt, transistors (dB) | 16.79 | 17.97 | 18.66 | 19.27 |

Stage 2's cubic term at ss_cold fell from +0.072 to +0.044 A/V^3. 36 units put stage 2 at 1.37 mA, and the mismatch run of the own row stage2_current_mismatch (1.038 to 1.268 mA, set about 1.15 mA) then spread from 1.27 to 1.53 mA, so only 30 units were carried on. The same capacitor on stage 1 (10 pF from pw1 to s1) lowered the intercept (-13.38 dBm at tt, -14.73 dBm at ss_cold).

Then as MIM units at 30 units, in two full runs of `signoff run signoff/zinwa.toml` on the extracted core:

| Figure | Drawn in the core, four units | Lumped in zinwa_passives, four units |
|---|---|---|
| IIP3, model, tt (dBm) | -11.06 | -11.62 |
| IIP3, model, ss_hot (dBm) | -11.34 | -11.95 |
| IIP3, model, ss_cold (dBm) | -11.05 | -11.66 |
| IIP3, model, ff_cold (dBm) | -7.93 | -8.44 |
| IIP3, model, ff_hot (dBm) | -6.41 | -6.94 |
| NF at ff_hot (dB) | 4.30 | 4.04 |
| S21 at 2.44 GHz at tt (dB) | 16.23 | 16.78 |
| Package S11 over the vss_in bond tolerance, worst (dB) | -8.25 | -10.18 |
| tie_isolation, worst (dB) | 0.86 (ff_cold) | 0.86 (ff_cold) |

The drawn version put pw2 on a track of the channel that also carries g1 and s1, and lost noise figure, gain and input match to it; the lumped version meets the intercept row at every corner for 0.02 dB of noise figure. But both lose the stretch row tie_isolation, which was 7.24 dB at ff_cold. The copy with conventional ties takes its excess supply ripple through its deep n-well tie into the p-well, and a capacitor from the p-well to vss shunts that path as it holds the well. In scratch copies of the lumped version with fewer units:

| Units | IIP3, worst (dBm) | tie_isolation at ff_cold (dB) |
|---|---|---|
| 1 (about 1.8 pF) | -12.21 (ss_cold) | 2.44 |
| 2 (about 3.6 pF) | -11.99 (ss_hot) | 1.46 |
| 4 (about 7 pF) | -11.95 (ss_hot) | 0.86 |

Even one unit holds the well enough to give most of the gain in intercept, and it already takes the isolation under 6 dB. A well held at RF to vss is an RF tie, so the two stretch rows cannot both be met this way. The bypass is not kept, because tie_isolation is a row that is met and the technique that sets the design apart.

### Attempt 6: a narrower stage 2 at the same current

M3 and M4 were narrowed from 24 to 20 fingers and Mp2 widened to 37 units, so that M3 (5 x Mr2) keeps 1.16 mA at the current density of attempt 5's 36 units. This one was drawn and extracted, with the drawn bypass.

| Figure | Rd1 142 ohm | Rd1 170 ohm | Rd1 185 ohm |
|---|---|---|---|
| NF at ff_hot, transistors (dB) | 4.34 | 4.16 | 4.08 |
| S21 at 2.44 GHz at tt, transistors (dB) | 16.17 | 16.85 | 17.16 |
| Package S11 over the vss_in bond tolerance, worst (dB) | -8.10 | -7.80 | -7.67 |

The narrower M3 has less transconductance at the same current, so stage 2's noise through stage 1's gain rises. Widening Ct1 from 10 to 11 um, to give back the gate capacitance that the interstage lost, gave 4.35 dB at ff_hot and -8.41 dB in the package. The noise figure is 0.3 dB over the design it would replace, and the package S11 has almost no margin, so this design is not kept. Its model run was stopped before it finished, so its intercept is not recorded.

## Result

The row stays unmet with its best figure of the kept design, -13.74 dBm at ss_cold (-12.76 dBm at tt) from the model on the package ground plan, and stands in signoff/pending. The design is the one of the table above; the model has since gained a quintic term for its compression point, fitted from one tone near the transistors' P1dB, which moves its intercept by 0.1 to 0.2 dB (`signoff run signoff/zinwa.toml`, extracted core: -12.76 dBm at tt, -12.38 at ss_hot, -13.74 at ss_cold, -10.70 at ff_cold and -8.36 at ff_hot). On the transistors (runs/two_tone.md) ss_cold gives -13.94 dBm. What bounds it, from the six attempts:

- Stage 2 gives about nine tenths of the third-order term at ss_cold and ss_hot (fitted cubic terms and stage 1's voltage gain of about 11 dB into it).
- Stage 2's own cubic term comes mostly from its floating well, which follows the signal at RF. Its bias current does not cancel it (attempt 4), and holding the well at RF does (attempt 5), but that is an RF tie, which costs the stretch row tie_isolation.
- The other levers trade the noise figure or the supply current: less stage 1 gain (attempts 1 to 3), more stage 2 current (attempt 3, and attempt 4 past the own row stage2_current_mismatch), or a narrower stage 2 at the same current (attempt 6).
- Stage 1's own expansion (+0.31 A/V^3 at ss_cold) would put the intercept near -4 dBm if stage 2 were linear (an estimate from the fitted terms, not a run), so it is not yet the limit.

## On the present design

The attempts above were made on the designs that they name, before the RF pads and before the changes listed here. Since then the circuit has gained the board-ready changes: the RF pads' ESD returns (rf_in to vss, rf_out to vss_dec), the broad output match (6 nH Ld2, 5 um Ct2, 17 um Cout, 580 ohm Rsh, Rd1 at 2.25 um), Ls at 1.1 nH and Lg at 5.5 nH, stage 1's cascode gate decoupling and diode on the vss_in pad through a new core port, Cc1h to vss behind the 440 ohm Rh, and last the 3 nH Ltie from vss_dec to vss with Ld2 at 5.75 nH. Rd1 is longer again (2.25 um, about 200 ohm), which moves gain from stage 2 to stage 1. The sign-off run of commit def2503 (model, extracted core and mode cell, CI on a clean clone) gives -13.17 dBm at tt, -12.95 at ss_hot, -14.15 at ss_cold, -10.86 at ff_cold and -6.35 at ff_hot, so the row stays missed at ss_cold by 2.2 dB. On the transistors runs/two_tone.md (commit caaaa91) gives -12.30 dBm at tt and -14.23 dBm at ss_cold. With Ltie the stretch row tie_isolation is met by 8.7 dB at ff_cold (runs/tie_isolation.md), so the RF hold of stage 2's well, which cost it 6.4 dB, may now fit beside it; that was not run. The attempts were not run again on this design.

Commit 9a3c493 lengthened Mb2 and commit 6b70fff took it back, so the netlists and layout from 6b70fff to 8f30f0b are those of commit 4fb54ed (`git diff 4fb54ed 6b70fff -- spice layout` is empty). On the present netlists: commit 8586f8c changed the mode cell's wake-up delay alone (the delay capacitor on the rail through 10 kohm, the trickle's diode at 3 um), a branch that carries no signal and rests at vss in amplify. Against commit 8f30f0b, `signoff sim signoff/zinwa.toml` of the sparam, stability, package, package_bypass, supply, kick, twotone, conventional and bypass benches at tt and ff_cold moved S11, S21 and S22 by at most 0.01 dB, mu by under 0.0001, the two-tone IIP3 by 0.001 dB, the supply rejection by at most 0.05 dB and the conventional bench's isolation by at most 0.13 dB (ff_cold). The model's intercept in the sign-off run of commit 10ac501 is -14.15 dBm at ss_cold and -13.17 dBm at tt, as before. The attempts were not run again.

Commit 73ae929 added the mode cell's supply-rise hold (five devices on its wake-up delay, off at the operating point and carrying no signal) and redrew the mode cell. Against the CI run of commit af7d023, the spec stage of the sign-off run of commit 9b652c3 moved S11, S21 and S22 by at most 0.07 dB (the package bench's S22 at tt), mu by under 0.00001, the model's IIP3 by 0.01 dB, the package bench's supply rejection by at most 0.27 dB and the conventional bench's isolation by at most 0.63 dB (ff_cold). The runs of this record were not run again.
