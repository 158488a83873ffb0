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

## Result

The row stays unmet with its best figure of the kept design, now -13.90 dBm at ss_cold (-12.89 dBm at tt) on the package ground plan, and stands in signoff/pending. Meeting it at ss_cold takes both less stage 1 gain and about twice the stage 2 current, which leaves too little margin on the noise figure and the supply current.
