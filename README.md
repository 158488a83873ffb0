# ZINWA

ZINWA is a 2.4 GHz low-noise amplifier for a SKY130 transceiver that shares its supply with a digital baseband. It has two cascode stages of nfet_01v8, each in its own deep n-well tub. A res_high_po resistor joins each stage's p-well to its deep n-well and neither well is tied to a rail, so supply ripple no longer reaches the transistor bodies through the deep n-well junction (A Gm-Boosting Technique for Millimeter-Wave Low-Noise Amplifiers in 28-nm Triple-Well Bulk CMOS Using Floating Resistor in Body Biasing, Section II). Impact ionisation in the common-gate devices lifts each p-well to a small forward body bias, and the bias mirror's reference devices sit in the same well, so the stage currents follow the well.

```
     vdd pin (1 nH, 0.5 ohm from the board) --Lchoke 8 nH-- rail (65 pF MIM to vss_dec; vss_dec --Ltie 3 nH-- vss)
                                                             |                        |
 rf_in --Cin--Lg--+ g1                             Ld1 || Ct1 || Rd1      Ld2 || Ct2 || Rsh || Rsn+Csn
                  |                                      | d1                   | d2
             +----+----------------+                     +--Cc--+ g2       +----+--Cout-- rf_out
             | zinwa_input  M1 M2  |----------------------------| zinwa_gain M3 M4 |
             |   p-well pw1        |                            |   p-well pw2     |
             +--+------------------+                            +--+---------------+
                | s1                                               |
                Ls (1.1 nH coil)     zinwa_bias: PMOS mirror from iref, cascode references
                |                    in each well, gate feeds, enable gating and timer,
              vss_in pad             well replica and preset followers; Cc1 and Mb1 return here
                |                    zinwa_well (x2): Rfloat and start-up switch per well
              vss_in bond (0.5 nH, 0.5 ohm, part of Ls)
                |
              vss_in pin             core, stage 2 and bias on vss
```

## Operation

Sink 50 uA from iref. On a supply that reaches its value within 1 ms, raise en whenever you like: before, with or after the supply and iref; on a slower supply, raise it once the supply has settled. The stages run when en is high and the bias-good detector in zinwa_mode is high. Bias-good rises when a wake-up delay expires. That delay starts with the first iref current after power-up or after sleep, does not run while the supply rises as fast as it does on a ramp of 1 ms or less, and outlasts the settling of the well replica in zinwa_bias at every corner. After a power-up from 0 V over 0.2 us the stages therefore start no earlier than 158 to 241 us after the supply over the corners, and after a ramp of 0.5 or 0.6 ms no earlier than 140 to 226 us after its end, however early en rises (the datasheet gives each corner and the ramps that the benches cover). Until the stages start, the start-up switches hold each p-well at the replica's well potential. When they start the mirror outputs turn on, and about 1 us later the enable timer opens the switches. Each well then starts within 100 mV of the potential at which it settles, so the gain does not drift after enable (S21 within 0.17 dB of its .op figure 100 ns after the release after power-up, on ramps of 0.2 us, 0.5 ms and 0.6 ms).

Once bias-good is high, en acts at once. With en low the amplifier draws the replica, follower and iref currents, 0.36 mA at tt (extracted core, .op of the wells bench with en held low).

| Pin | Direction | Use |
|---|---|---|
| rf_in | input | 50 ohm RF input, AC coupled on chip |
| rf_out | output | 50 ohm RF output, AC coupled on chip |
| en | input | 1.8 V CMOS enable, high to amplify |
| bypass | input | 1.8 V CMOS, high to bypass while en is high |
| iref | input | Sinks a 50 uA reference current to vss |
| vdd | supply | 1.62 to 1.98 V, through the on-chip choke to the rail of the core and tanks |
| vss_in | ground | Return of the degeneration coil Ls and of stage 1's cascode gate decoupling; its bond of 0.5 nH is part of Ls |
| vss | ground | Core, stage 2, bias, and the rf_in pad's ESD |
| vss_dec | ground | Return of the supply decoupling, and the rf_out pad's ESD; joined to vss on the chip through the 3 nH Ltie |

vss_in joins the other grounds only on the board, and vss_dec joins vss on the chip only through the 3 nH Ltie, which keeps the vss_dec bond out of the output match. A shared ground bond closes a loop through the whole amplifier and lets the decoupling's ripple current lift the input stage's ground, which in a package made the amplifier potentially unstable (mu about -0.98) and cut the supply rejection to about 16 dB. Bond vss_in with 0.5 nH (0.3 to 0.7 nH), vss with at most 0.75 nH and vss_dec with 0.5 to 5 nH (the bonds that hold every package row), and rf_in and rf_out with 0.4 to 1.0 nH, and return the rf_in pad's ESD to vss and the rf_out pad's to vss_dec (runs/package.md, runs/real_board.md).

## Results

`signoff run signoff/zinwa.toml` runs on the extracted core and the extracted mode cell, with the well diodes from their schematic. In the spec stage of its run on commit 9b652c3 (in the project's tree, not in CI), whose circuit this tree keeps, every row of the specification and every own row was met at the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) but device_voltage_bypass, which is missed and open in signoff/pending, so the stage ended OPEN; that run did not run the fault stage. The four planted circuit faults were caught in the CI run of commit 5502ba7, before the mode cell's supply-rise hold. The model agrees with the transistors within 0.078 dB of S21. At tt the gain is 14.8 dB and the noise figure 3.41 dB at 2.44 GHz, from 4.9 mA; the worst corners give 12.3 dB (ff_hot), S11 -18.6 dB (ff_cold) and 4.08 dB (ff_hot). On the board of the package bench (every pin bonded, both RF pads with their ESD, RF bonds of 0.4 to 1.0 nH) the amplifier is unconditionally stable from 10 MHz to 20 GHz in amplify and in bypass (mu at least 1.013), S11 stays under -10.49 dB across the vss_in and RF bonds' tolerances, S22 under -12.56 dB, S21 is at least 11.29 dB and the supply rejection at least 53.7 dB. With the 3 nH Ltie, S22 stays under -10.45 dB for vss_dec bonds of 0.5 to 5 nH (runs/package.md, made on commit caaaa91); a 1 nH vss bond, which the datasheet once allowed, takes S11 to -7.86 dB and stays open in signoff/pending. The stretch row tie_isolation is met against a copy with conventional ties, its p-wells tapped through 200 ohm and its grounds bonded with 0.5 nH (13.9 dB at ff_cold in the run of 9b652c3, against 6 dB; runs/tie_isolation.md was made before the supply-rise hold, at 14.6 dB). The stretch row iip3 (-14.15 dBm from the model at ss_cold, against -12 dBm; runs/iip3.md) is not met and is listed in signoff/pending. On the transistors, input P1dB at tt is -13.74 dBm in amplify, with every device within the kit's 1.95 V at that drive (1.90 V, though the mode cell's d2 shunt clamps the output's crest there; at ff_cold 2.29 V), and in bypass at least +8.91 dBm at every corner; in bypass at +8 dBm the series switch, its gate at vdd and its channel at 0 V, reaches 2.15 V at tt and 2.33 V at ff_cold (runs/compression.md, made on commit 04ee712; signoff/pending). A bypass pin switches the amplifier out of the path for strong signals (S21 -4.88 dB worst, IIP3 +14.9 dBm worst, 0.36 mA), and with iref off the amplifier sleeps at about 1 nA at tt (0.10 uA worst). After a power-up from 0 V over 0.2 us, bias-good holds the stages off for 158 to 241 us, after a ramp of 0.5 or 0.6 ms for 140 to 226 us after its end, and after iref returns from sleep for 102 to 154 us, by which time the replica well has settled (within 0.1 V of its potential 69.0 us after iref returns, worst). The wells are then released within 91.0 mV of their .op, and S21 at the released wells is within 0.164 dB of its .op figure after power-up, with en rising with the supply or 50 us after it (powerup and sleep benches, signoff sim on commit 73ae929; runs/wake.md keeps the attempts that led there and the other ramps). Every order of the en, bypass and iref edges passes through the mode that the pins select at tt, ss_cold and ff_hot, with no burst above -69.4 dBm (runs/modes.md, made on commit 9b652c3). `signoff run signoff/zinwa_core.toml` passes DRC and LVS on the drawn core, with pw1, dnw1, pw2, dnw2, pwq and dnwq as nets of their own, and its planted layout fault fails LVS. `signoff run signoff/zinwa_mode.toml` passes DRC and LVS on the drawn mode cell and holds its extracted bypass S21 at tt, ss_hot and ff_hot. The passives are not drawn yet (signoff/pending).

| Document | Contents |
|---|---|
| [Datasheet](doc/datasheet.rst) | Pins, parts outside the core, bias and enable, every row with its typical and worst figure, well potentials, plots, package and grounds, and the Verilog-A model |
| [Design review](doc/design_review.rst) | Failing cases found in the plan and on the drawn core, with their fixes and the runs that cover them |
| [Design failures](doc/failures.rst) | Each failure met during design, with its cause and fix |
| runs/ | Records too long for every landing: crossings, forced-well sweeps, package bond sweeps, two-tone intercept, compression, preset replica, supply isolation, intercept attempts, wake-up attempts and mode edge orders |

signoff's own table (spec/table.md) marks the rows "on the schematic", because zinwa_welldiodes, which has no layout of its own, is simulated from its netlist. zinwa_core and zinwa_mode are extracted netlists in every run, and each run folder's cells.spice names them as extracted.

## Layout

![Drawn core and mode cell](doc/figures/zinwa_core_layout.png)

layout/zinwa_core.tcl draws zinwa_core in Magic from the kit's device generators (55 devices once the fingers are merged, about 285 by 171 um). The three deep n-well tubs (stage 1, stage 2 and the replica) sit along the bottom, each with its n-well ring and p-well tap, and each reference beside the device that it mirrors, with a dummy finger at each end of its diffusion. Above them are the substrate devices, the p-channel mirror and followers, the resistors (the enable timer as 18 segments) with the replica well's capacitor at the end of their row, and the MIM capacitors. Every net runs on a metal2 track in the channel above its row, nets that span rows join on metal3 trunks on the right, and every port is labelled on metal in the top cell. scripts/welldiodes.tcl reads the drawn p-well and deep n-well areas and perimeters from Magic's extraction and writes spice/zinwa_welldiodes.spice, and scripts/layout_png.tcl draws the picture above from the .mag files (generated, `make picture` renews it).

layout/zinwa_mode.tcl draws zinwa_mode (about 102 by 122 um) with the same procedures, which both scripts take from layout/devices.tcl. The delay capacitor of the bias-good detector and the supply-rise hold's capacitor sit at the bottom, each in an n-well of its own with a tap above and below it, then the detector's long devices, the n-channel and p-channel halves of the mode gates, and along the top edge the three RF switches with their gate drivers and the output bleed. The switches lead that row, so rf_in, rf_out, g1, s1 and d2 leave on short tracks right above their devices, and the switch gates never leave the row's channel. The two cells stand side by side in the picture as a floorplan, and the wiring between them is not drawn. `signoff run signoff/zinwa_mode.toml` passes DRC and LVS on it and holds the bypass S21 of the extracted cell at tt, ss_hot and ff_hot.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| zinwa_lna | rf_in rf_out en bypass iref vdd vss_in vss vss_dec | Top level: the core, its well diodes, the mode cell and the passives |
| zinwa_core | g1 s1 d1 g2 d2 en iref vdd vss vss_in pw1 dnw1 pw2 dnw2 pwq dnwq cas1 cas2 | The drawn core (en is the internal enable, vss_in the chip side of the vss_in bond) |
| zinwa_mode | rf_in rf_out g1 s1 d2 en bypass iref cas1 cas2 enint vdd vss | Mode decode, bias-good detector with its wake-up delay, bypass switches and the 5 kohm output bleed (drawn) |
| zinwa_input | g s d cas pw vss | Inductively degenerated cascode M1, M2 |
| zinwa_gain | g d cas pw vss | Tuned-load cascode M3, M4 |
| zinwa_bias | iref en vdd vss vss_in g1 g2 cas1 cas2 pw1 pw2 pwq dnwq preset vpre1 vpre2 | Mirror, references, gate feeds, enable, timer, well replica and preset followers |
| zinwa_well | pw dnw vpre preset vss | Rfloat and the start-up switch |
| zinwa_welldiodes | pw1 dnw1 pw2 dnw2 pwq dnwq vss | Kit pw2dn and ps2dn junctions of the three tubs, from the drawn well areas (generated) |
| zinwa_passives | rf_in g1 s1 d1 c1 g2 d2 rf_out vdd rail vss vss_in vss_dec pad_in | Coils, match, vss_in bond, tanks and the output load, interstage and output capacitors, snubber, supply choke, decoupling and the vss_dec tie outside the core (c1 is the near plate of the interstage capacitor, rail the supply behind the choke, pad_in the chip side of the vss_in bond) |
| zinwa_coil | a b | Lumped coil with Q = 12 at 2.44 GHz |
| zinwa_stage (model/zinwa_lna.va) | in out | Verilog-A stage: input network, transconductance with a cubic term, output tank, input noise |
| zinwa_lna_model (model/zinwa_lna.spice) | rf_in rf_out | Cascade of two fitted stages and the output capacitor |

## Set-up and use

The project needs ngspice 45, OpenVAF, Magic, Netgen, KLayout, tclsh, make and `signoff`, the sign-off command, which must be on your PATH. `make datasheet` also needs gnuplot (Debian's gnuplot-nox). Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

```
make            # the drawn core, its extraction, the model and the typical-corner figures of every bench, run side by side
make test       # measurement tests, signoff run on every configuration, open items
make datasheet  # signoff run, then the datasheet's plots, tables and model cards
make model      # compile model/zinwa_lna.va into build/model
make records    # forced-well sweeps, package bond sweeps, two-tone intercept, compression, the corner crossings and the mode edge orders, into runs/
make picture    # redraw doc/figures/zinwa_core_layout.png (core and mode cell) after a layout change
make welldiodes # copy the drawn well junctions into spice/ after a layout change
```

Each bench is a plain ngspice deck in benches/ that includes its measurement from a benches/measure_*.spice file, and tests/ runs the same measurement files on small circuits whose answers are known. The model bench is a command, scripts/model.tcl, which runs the block decks benches/model_input.spice and benches/model_gain.spice on the netlists that signoff gives it, with their transients (benches/model_input_tone.spice and benches/model_gain_tone.spice) and the single tones in amplify at tt as jobs beside them, fits the stages with scripts/model_fit.tcl and runs the cascade in benches/model_cascade.spice. The bypass_tones bench, scripts/bypass_tones.tcl, runs the single tones in bypass at every corner.
