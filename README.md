# ZINWA

ZINWA is a 2.4 GHz low-noise amplifier for a SKY130 transceiver that shares its supply with a digital baseband. It has two cascode stages of nfet_01v8, each in its own deep n-well tub. A res_high_po resistor joins each stage's p-well to its deep n-well and neither well is tied to a rail, so supply ripple no longer reaches the transistor bodies through the deep n-well junction (A Gm-Boosting Technique for Millimeter-Wave Low-Noise Amplifiers in 28-nm Triple-Well Bulk CMOS Using Floating Resistor in Body Biasing, Section II). Impact ionisation in the common-gate devices lifts each p-well to a small forward body bias, and the bias mirror's reference devices sit in the same well, so the stage currents follow the well.

```
            vdd (1 nH, 0.5 ohm from the board, 72 pF MIM on chip)
               |                                  |                       |
 rf_in --Cin--Lg--+ g1                        Ld1 || Ct1 || Rd1      Ld2 || Ct2 || Rsn+Csn
                  |                               | d1                    | d2
             +----+----------------+              +--Cc--+ g2        +----+--Cout-- rf_out
             | zinwa_input  M1 M2  |---------------------| zinwa_gain M3 M4 |
             |   p-well pw1        |                     |   p-well pw2     |
             +--+------------------+                     +--+---------------+
                | s1                                        |
                Ls            zinwa_bias: PMOS mirror from iref, cascode references
                |             in each well, gate filters, enable gating and timer,
               vss            well replica and preset followers
                              zinwa_well (x2): Rfloat and start-up switch per well
```

## Operation

Hold en low while the supply and iref come up. The well replica in zinwa_bias runs from iref whether or not en is high, and while en is low the start-up switches hold each p-well at the replica's well potential. When en rises the mirror outputs turn on, and about 1 us later (0.7 to 1.3 us over the corners) the enable timer opens the switches. Each well then starts within 60 mV of the potential at which it settles, so the gain does not drift after enable.

The replica's own well settles as slowly as the amplifier's wells do, which takes tens of microseconds after power-up at the hot corners and longer at ff_cold. Allow that time between power-up and the first enable. With en low the amplifier draws the replica, follower and iref currents, 0.36 mA at tt (extracted core, .op of the wells bench with en held low).

| Pin | Direction | Use |
|---|---|---|
| rf_in | input | 50 ohm RF input, AC coupled on chip |
| rf_out | output | 50 ohm RF output, AC coupled on chip |
| en | input | 1.8 V CMOS enable, high to amplify |
| iref | input | Sinks a 50 uA reference current to vss |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Results

The figures come from the extracted core (the drawn zinwa_core, extracted by `signoff extract layout/extract.toml` with its parallel fingers merged by scripts/merge_fingers.tcl, and zinwa_welldiodes sized from the drawn tubs) in `signoff run signoff/zinwa.toml`, at the five corners of the locked limits (tt, ss_hot, ss_cold, ff_cold, ff_hot). The run writes the full table, with the corner of each figure, to spec/table.md.

| Row | Limit | Worst (extracted core) | Corner |
|---|---|---|---|
| S21, 2.40 to 2.48 GHz | at least 10.5 dB | 15.6 dB (17.2 dB at tt) | ff_hot |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -13.2 dB | ff_hot |
| Noise figure at 2.44 GHz | at most 4.5 dB | 3.66 dB (3.04 dB at tt) | ff_hot |
| S21 less the VDD-to-output transfer | at least 25 dB | 43.8 dB | ff_cold |
| Stability factor mu, 0.01 to 20 GHz | at least 1 | 1.0000006 at 10 MHz | ff_cold |
| S21, 10 mismatch samples | at least 10.5 dB | 16.9 dB | tt |
| Bias settling after enable | at most 5 us | 1.43 us | ss_hot |
| Supply current | at most 6.5 mA | 4.99 mA | tt |
| S21 shift, preset against .op wells | at most 0.5 dB | 0.12 dB | ff_cold |
| gmin ratio of the well .op | at most 0.1 | 0.0010 | ff_cold |
| Tone gain from enable, tt | at least 10.5 dB | 17.6 dB | tt |
| Tone gain from enable | at least 10.5 dB | 15.8 dB | ff_hot |
| Supply kick ring-down (own row) | at most 0.01 | 5.4e-5 | ff_hot |
| Well move at a tenth of gmin (own row) | at most 1 mV | 0.24 mV | ff_cold |
| Forced against free S21 (own row) | at most 0.05 dB | 2.8e-5 dB | ff_cold |
| Released wells against the .op, 10 mismatch samples (own row) | at most 100 mV | 23.3 mV | tt |
| Stage 1 current through Ld1 and Rd1, 10 mismatch samples (own row) | 2.801 to 3.423 mA | 2.93 to 3.29 mA | tt |
| Stage 2 current through Ld2, 10 mismatch samples (own row) | 1.038 to 1.268 mA | 1.10 to 1.22 mA | tt |
| Isolation against conventional ties (stretch) | at least 6 dB | 0.09 dB, not met | ff_hot |
| Model S21 against the transistors | at most 0.5 dB | not built | |

signoff's own table (spec/table.md) marks these rows "on the schematic", because zinwa_welldiodes, which has no layout of its own, is simulated from its netlist. zinwa_core is the extracted netlist in every run; each run folder's cells.spice names it as extracted by the project.

`signoff run signoff/zinwa_core.toml` passes DRC and LVS on the drawn core, with pw1, dnw1, pw2, dnw2, pwq and dnwq as nets of their own, and gives an extracted S21 of at least 15.1 dB at tt, ss_hot and ff_hot. Its planted layout fault (the second stage tub given the net pw1) fails LVS.

The released wells land within 59 mV of their .op at every corner (runs/preset_replica.md). The settled p-well potentials span 0.02 V (ff_hot) to 0.61 V (ss_cold), with 0.46 V at tt.

The crossings of process, temperature, supply and passives (runs/crossings.md), the forced-well sweeps (runs/forced_wells.md) and the two-tone intercept at tt (runs/two_tone.md) come from `make records` on the extracted core. The supply isolation attempts (runs/tie_isolation.md) were run on the schematic before the core was drawn. The Verilog-A model is not built yet, and every open item is listed in signoff/pending.

## Layout

![Drawn core](doc/figures/zinwa_core_layout.png)

layout/zinwa_core.tcl draws zinwa_core in Magic from the kit's device generators (49 devices, about 290 by 170 um). The three deep n-well tubs (stage 1, stage 2 and the replica) sit along the bottom, each with its n-well ring and p-well tap, and each reference beside the device that it mirrors. Above them are the substrate devices, the p-channel mirror and followers, the resistors (the enable timer as 18 segments) and the MIM capacitors. Every net runs on a metal2 track in the channel above its row, nets that span rows join on metal3 trunks on the right, and every port is labelled on metal in the top cell. scripts/welldiodes.tcl reads the drawn p-well and deep n-well areas and perimeters from Magic's extraction and writes spice/zinwa_welldiodes.spice, and scripts/layout_png.tcl draws the picture above from the .mag files (generated, `make picture` renews it).

## Cells

| Cell | Ports | Contents |
|---|---|---|
| zinwa_lna | rf_in rf_out en iref vdd vss | Top level with coils, coupling, tank and decoupling capacitors and the well diodes |
| zinwa_core | g1 s1 d1 g2 d2 en iref vdd vss pw1 dnw1 pw2 dnw2 pwq dnwq | The drawn core |
| zinwa_input | g s d cas pw vss | Inductively degenerated cascode M1, M2 |
| zinwa_gain | g d cas pw vss | Tuned-load cascode M3, M4 |
| zinwa_bias | iref en vdd vss g1 g2 cas1 cas2 pw1 pw2 pwq dnwq preset vpre1 vpre2 | Mirror, references, gate feeds, enable, timer, well replica and preset followers |
| zinwa_well | pw dnw vpre preset vss | Rfloat and the start-up switch |
| zinwa_welldiodes | pw1 dnw1 pw2 dnw2 pwq dnwq vss | Kit pw2dn and ps2dn junctions of the three tubs, from the drawn well areas (generated) |
| zinwa_coil | a b | Lumped coil with Q = 12 at 2.44 GHz |

## Set-up and use

The project needs ngspice 45, Magic, Netgen, KLayout, tclsh, make and `signoff`, the sign-off command, which must be on your PATH. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

```
make            # the drawn core, its extraction and the typical-corner figures of every bench
make test       # measurement tests, signoff run on every configuration, open items
make records    # forced-well sweeps, two-tone intercept and the corner crossings, into runs/
make picture    # redraw doc/figures/zinwa_core_layout.png after a layout change
make welldiodes # copy the drawn well junctions into spice/ after a layout change
```

Each bench is a plain ngspice deck in benches/ that includes its measurement from a benches/measure_*.spice file, and tests/ runs the same measurement files on small circuits whose answers are known.
