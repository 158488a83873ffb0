# Supply isolation against conventional well ties

On commit d37b042 the stretch row tie_isolation was met on the ground plan with the 8 nH supply choke (on the present design it is missed, see the last section): the copy with conventional well ties passes 7.24 dB more supply ripple to rf_out than ZINWA at ff_cold, its worst corner, against the specification's 6 dB. Every figure in this section comes from the extracted core (`signoff sim signoff/zinwa.toml conventional --samples 0`, and scratch copies of it named below).

## The bench

Both copies take the package of the package bench: the supply through 1 nH and 0.5 ohm, vss and vss_dec each through 0.5 nH and 0.5 ohm, vss_in on the board ground behind its own bond inside zinwa_lna, and the ports, the reference sinks and the enable drivers on the board ground. The conventional copy ties pw1 to the vss_in pad and pw2 to its vss pad, each through 200 ohm, and both deep n-wells to its vdd pad, as the specification defines conventional ties. The bench runs both port sweeps of each copy from 10 MHz to 20 GHz and prints each copy's mu. The isolation figure is refused unless both copies have mu of at least 1, because an AC transfer of a circuit that would oscillate is no figure. In every run below that printed a figure, both copies had mu of 1.000001 at 10 MHz, where the input capacitor blocks port 1.

## Paths on the ground plan

The transfer from the board supply to rf_out at 2.44 GHz in dB, with a 4 nH choke, the design before the attempts below. A path is quietened in a scratch copy by feeding it from a copy of its rail taken through 1 Mohm into 1 F, which keeps its DC and removes its ripple. Each change is made in both copies, except the last column, which quietens the deep n-well ties of the tied copy alone.

| Corner | Floating copy | Tied copy | Row | Floating, tanks quiet | Floating, core quiet | Tied, ties quiet |
|---|---|---|---|---|---|---|
| tt | -29.58 | -21.70 | 7.88 | -42.45 | -31.83 | -28.16 |
| ss_hot | -29.93 | -19.93 | 10.00 | -43.28 | -32.04 | -29.36 |
| ss_cold | -28.22 | -20.03 | 8.20 | -41.39 | -30.44 | -26.50 |
| ff_cold | -27.46 | -23.07 | 4.39 | -41.27 | -29.26 | -26.96 |
| ff_hot | -31.20 | -23.23 | 7.97 | -44.39 | -33.02 | -31.31 |

The tanks carry most of the floating copy's transfer: with them quiet it falls by 12.9 to 13.8 dB, and with the core's rail quiet by only 1.8 to 2.3 dB. With its ties quiet, the tied copy lies within 1.8 dB of the floating one, so the deep n-well ties to the unfiltered vdd pad are what the row measures. The row is worst at ff_cold because there the tied copy's body path is weakest against its tank paths. The common path of the single-ground design (below) is gone, because the ports and the input stage now return to the board apart from the decoupling.

## Attempts

Each attempt changes spice/zinwa_passives.spice only, so both copies carry it.

1. Supply choke from 4 to 8 nH (kept). The rail ripple falls by about 5 dB, which lowers the tank paths in both copies and leaves the tied copy's body path as it was.
2. Decoupling returned to vss instead of vss_dec. The decoupling's current then flows through the core's ground bond, and both copies become potentially unstable in band (mu 0.41 to 0.90 for the floating copy and 0.34 to 0.88 for the tied copy, least at 2.19 to 2.52 GHz). The bench refuses the figure at every corner, and the package rows fail too (package mu 0.41 at ff_cold, K -0.05).
3. Stage 1 tank on a sub-rail behind ten res_high_po units of 5.73 by 0.5 um in parallel (10 ohm) with two 90 um MIM squares to vss_dec, the choke at 4 nH. Stage 1's tank path is amplified by stage 2, so it was filtered alone.

isolation_gain_db in dB:

| Design | tt | ss_hot | ss_cold | ff_cold | ff_hot | Worst |
|---|---|---|---|---|---|---|
| Before the attempts (4 nH choke) | 7.88 | 10.00 | 8.20 | 4.39 | 7.97 | 4.39 at ff_cold |
| Attempt 1, 8 nH choke | 12.75 | 15.93 | 14.24 | 7.24 | 11.93 | 7.24 at ff_cold |
| Attempt 2, decoupling on vss | refused | refused | refused | refused | refused | no figure |
| Attempt 3, stage 1 tank sub-rail | 6.52 | 8.31 | 6.86 | 3.87 | 6.59 | 3.87 at ff_cold |

Attempt 3 makes the row worse at ff_cold (3.87 against 4.39 dB). Its sub-rail returns through the vss_dec bond as the main decoupling does, and the cause was not analysed further. It also costs 0.05 dB of noise figure at ff_hot (4.06 dB). Attempt 1 costs 51 mV of DC drop in the choke's loss and moves no other row by more than 0.05 dB (S21 13.54 dB and NF 4.02 dB at ff_hot, package rejection 48.3 dB at ff_cold).

## With the deep n-wells on the filtered rail

A conventional design with this top level could tie its deep n-wells to the filtered rail instead of the vdd pad. A scratch copy of the bench with the tied copy's deep n-wells on its rail, with the 8 nH choke, gives:

| Corner | Floating copy | Tied copy | Tied less floating |
|---|---|---|---|
| tt | -34.39 | -32.48 | 1.92 |
| ss_hot | -34.72 | -34.12 | 0.61 |
| ss_cold | -33.06 | -31.44 | 1.62 |
| ff_cold | -32.33 | -31.24 | 1.09 |
| ff_hot | -36.09 | -34.92 | 1.17 |

So the choke that filters the tanks would also filter the wells of a conventional copy, and the floating wells then buy 0.6 to 1.9 dB. The row as the specification defines it (deep n-wells on the vdd pin) is met, and this figure is given beside it.

## Runs

The row figures come from `signoff sim signoff/zinwa.toml conventional --samples 0` with each design's spice/zinwa_passives.spice in place, and from `signoff run signoff/zinwa.toml` for the kept design. The path, attempt and rail runs were made in copies of the project outside the repository with the changes named above, each with `signoff sim signoff/zinwa.toml conventional sparam noise supply stability package kick startup --samples 0`.

## Before the ground pins

This part is the earlier record, made when the amplifier had one vss pin and the conventional bench returned each copy's vss through 0.5 nH and 0.5 ohm. Its figures come from the schematic of that design, not from the design above.

The stretch row tie_isolation is missed. Its worst figure is 0.41 dB at ss_hot against 6 dB on the design as built, and 0.33 dB with the best fair attempt below. No change at the top level that keeps the conventional copy fair can meet it, because most of the ripple that reaches rf_out in the conventional bench enters through the vss return, and that path is common to both copies.

Every figure in this record comes from the schematic (spice/, with estimated wire loads and well junctions). The runs that made them are listed under Runs.

### Paths from the supply to the output

In the conventional bench each copy returns vss to ground through 0.5 nH and 0.5 ohm, while its ports, reference sink and enable driver return to ground directly. The supply ripple current through that return moves vss by -3.4 to -7.9 dB of the board ripple, and vdd less vss moves by only -23 to -26 dB. The amplifier cannot tell the movement of vss against its port grounds from an input signal, so it amplifies it. This common path carries almost all of the transfer in both copies.

The transfer was split in a scratch copy of the project outside the repository. One extra deck holds fifteen copies of the amplifier, each with its own feed, return and ports, and the tied copies with the taps and ties of the conventional bench. A path is switched off by a voltage-controlled source in series with its return. The source subtracts the AC part of vdd less vss (taken through 1 F into 1 Mohm), so at 2.44 GHz the path sees vss while its DC and its impedance stay as they were. The paths are tank 1 (Ld1, Ct1, Rd1), tank 2 (Ld2, Ct2), the core's vdd pin (mirror, cascode gates and replica) and, in the tied copy, the deep n-well ties. A path's contribution is the complex transfer with every path on less the transfer with that path off. The common path is what remains with every path from vdd switched off.

Transfer from the board supply to rf_out at 2.44 GHz in dB, design before the attempts:

| Corner | Floating copy | Tied copy | Row | Common path, floating | Common path, tied | Tank 1, floating | Tank 2, floating | Core vdd, floating | Deep n-well ties, tied |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.59 | 8.81 | 2.22 | 6.36 | 8.65 | -19.6 | -22.6 | -67.0 | -29.4 |
| ss_cold | 10.08 | 13.55 | 3.48 | 9.92 | 13.45 | -16.7 | -21.6 | -63.9 | -21.5 |
| ss_hot | 8.31 | 8.73 | 0.41 | 8.18 | 8.63 | -18.6 | -22.6 | -65.2 | -28.5 |
| ff_cold | 4.66 | 5.72 | 1.06 | 4.44 | 5.56 | -24.1 | -27.4 | -70.6 | -36.4 |
| ff_hot | 1.22 | 1.69 | 0.47 | 0.93 | 1.46 | -24.5 | -25.6 | -71.4 | -39.3 |

The common path lies 25 to 29 dB above tank 1, the largest path on chip, and 35 to 42 dB above the body path of the tied copy. The row therefore follows the ratio of the two common paths, which is a difference in gain between the copies and not an isolation. Measured against its own vss, the tied copy has 0.1 to 1.5 dB more S21 than the floating one (20.02 against 18.81 dB at tt, 19.30 against 19.12 dB at ss_hot).

The same copies with their ports, reference sink and enable driver returned to their own vss, and rf_out read against that vss, have no common path:

| Corner | Floating copy | Tied copy | Tied less floating | Tank 1, floating | Tank 2, floating | Deep n-well ties, tied | Ties against tank 1 in the tied copy |
|---|---|---|---|---|---|---|---|
| tt | -30.62 | -33.38 | -2.76 | -26.0 | -29.2 | -37.9 | 168 degrees |
| ss_cold | -31.36 | -35.88 | -4.53 | -26.8 | -31.9 | -35.6 | 173 degrees |
| ss_hot | -32.84 | -37.85 | -5.02 | -27.4 | -31.6 | -37.9 | 179 degrees |
| ff_cold | -27.10 | -29.37 | -2.27 | -24.2 | -27.7 | -37.8 | 150 degrees |
| ff_hot | -30.22 | -32.24 | -2.03 | -26.4 | -27.6 | -42.5 | 161 degrees |

Here the tied copy is 2 to 5 dB quieter than the floating one, because its body path arrives nearly in antiphase with tank 1 and cancels part of it. With every path from vdd switched off, nothing is left of the floating copy's transfer (below -260 dB), so the floating wells do remove the body path completely.

### Best figure without the other paths

With tank 1, tank 2 and the core's vdd pin switched off in both copies, and the ties kept in the tied copy, the bench reads 2.22 dB (tt), 3.47 dB (ss_cold), 0.43 dB (ss_hot), 1.06 dB (ff_cold) and 0.47 dB (ff_hot). The best figure that the row can reach on chip is therefore 0.43 dB at ss_hot, and the common path sets it. That path cannot be removed at the top level while the supply pin keeps its decoupling, because the ripple current into the pin then depends on the board feed and the return alone, and a single-ended input takes vss movement as signal. If the common path were removed too, the floating copy would keep no path from vdd and the figure would have no bound. The body path of the tied copy alone is -36 to -43 dB with vss as the reference.

### Attempts

Every attempt changes spice/zinwa_lna.spice only. Both copies in the conventional bench instantiate it, so current, load and decoupling stay equal, and the bench's 200 ohm taps and ties are unchanged.

1. Resistive tank filter. Ten res_high_po units of 5.73 um by 0.5 um in parallel (10 ohm at tt) run from vdd to vtank, four 90 um MIM squares (65 pF) hold vtank to vss, and Ld1, Ct1, Rd1, Ld2 and Ct2 return to vtank instead of vdd.
2. Inductive tank filter. As attempt 1, with the ten resistors replaced by one 4 nH zinwa_coil (61 ohm at 2.44 GHz, 5.1 ohm at DC).
3. Supply trap. A 4 nH zinwa_coil in parallel with a 22.9 um MIM square (1.06 pF, resonant near 2.44 GHz) runs from vdd to a rail vrf. The tanks and the four decoupling capacitors move to vrf, and the core stays on vdd.

isolation_gain_db in dB:

| Design | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst |
|---|---|---|---|---|---|---|
| Before the attempts | 2.22 | 3.48 | 0.41 | 1.06 | 0.47 | 0.41 at ss_hot |
| Attempt 1 | 2.22 | 3.28 | 0.24 | 1.14 | 0.49 | 0.24 at ss_hot |
| Attempt 2 | 2.24 | 3.31 | 0.33 | 1.14 | 0.49 | 0.33 at ss_hot |
| Attempt 3 | 19.31 | 30.28 | 20.28 | 12.45 | 13.37 | 12.45 at ff_cold |
| Attempt 3, tied copy's deep n-wells on vrf | 3.02 | 6.78 | 0.24 | 1.17 | 0.68 | 0.24 at ss_hot |

Worst figure of every other row over the five corners:

| Row | Limit | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| s21 | at least 10.5 dB | 15.93 (ff_hot) | 15.85 (ff_hot) | 15.89 (ff_hot) | 15.89 (ff_hot) |
| s11 | at most -8 dB | -14.45 (ss_hot) | -14.45 (ss_hot) | -14.45 (ss_hot) | -14.45 (ss_hot) |
| nf | at most 4.5 dB | 3.27 (ff_hot) | 3.28 (ff_hot) | 3.27 (ff_hot) | 3.27 (ff_hot) |
| vdd_rejection | at least 25 dB | 42.72 (ff_hot) | 60.99 (ff_hot) | 76.22 (ff_hot) | 68.20 (ff_hot) |
| stability (mu) | at least 1 | 1.000001 (10 MHz) | 1.000001 (10 MHz) | 1.000001 (10 MHz) | 1.000001 (10 MHz) |
| supply_kick | at most 0.01 | 6.8e-5 (ff_cold) | 1.26e-4 (ff_hot) | 1.30e-4 (ss_hot) | 3.5e-5 (tt) |
| supply_current | at most 6.5 mA at tt | 4.73 | 4.73 | 4.73 | 4.73 |
| bias_settling | at most 5 us | 1.37 (ss_hot) | 1.37 (ss_hot) | 1.37 (ss_hot) | 1.37 (ss_hot) |
| preset_gain_shift | at most 0.5 dB | 0.142 (ff_cold) | 0.139 (ff_cold) | 0.142 (ff_cold) | 0.142 (ff_cold) |
| gmin_ratio | at most 0.1 | 0.0010 (ff_cold) | 0.0010 (ff_cold) | 0.0013 (ff_cold) | 0.0013 (ff_cold) |
| gmin_rerun_shift | at most 1 mV | 0.16 (ff_cold) | 0.16 (ff_cold) | 0.22 (ff_cold) | 0.22 (ff_cold) |
| well_forcing | at most 0.05 dB | 4.6e-5 (ff_cold) | 4.5e-5 (ss_cold) | 4.8e-5 (tt) | 4.7e-5 (ss_hot) |

At tt, ss_cold and ss_hot, signoff reports gmin_rerun_shift as not measured for every design, the one before the attempts included. The wells bench prints below 0.0005 mV there, and signoff takes so small a figure for one that lacks its unit prefix.

For attempt 2, the tone gain from enable is 18.92 dB at tt and 16.20 dB at ff_hot (at least 10.5 dB), and S21 over ten mismatch samples at tt is at least 18.20 dB (at least 10.5 dB).

#### Attempt 1

The resistors drop 41 mV at the 4.1 mA of both stages. The tank paths fall by about 19 dB, and vdd_rejection rises by 18 to 22 dB at every corner. The row does not move, because the common path is untouched, and at ss_hot it falls from 0.41 to 0.24 dB.

#### Attempt 2

The coil drops 21 mV and sits 35 dB above the bank at 2.44 GHz. It resonates with the bank near 310 MHz, where its own loss holds the Q near 1.5. vdd_rejection rises by 33 to 36 dB at every corner. The row reads 0.33 dB at ss_hot, 0.1 dB under the bound of 0.43 dB for a design with no tank or core path, which is as far as a fair change at the top level can take it.

With the ports, reference sink and enable driver of each copy returned to its own vss, in a scratch copy of the conventional bench, attempt 2 reads 27.26 dB (tt), 31.27 dB (ss_cold), 29.61 dB (ss_hot), 23.23 dB (ff_cold) and 21.42 dB (ff_hot), against -2.0 to -5.0 dB before the attempts. Once the common path is gone, the floating wells give the isolation that the row asks for.

Attempt 2 meets every other row at every corner and has the best figure of the fair attempts, but it is not kept. It moves the row by less than 0.1 dB and costs one more coil and 65 pF more MIM outside the drawn core, while the supply rejection row already holds by more than 17 dB without it.

#### Attempt 3 and why it is not kept

At 2.44 GHz the trap puts about 700 ohm between the supply pin and the decoupling, so little ripple current reaches the vss return, and the floating copy's transfer falls by 14 to 27 dB. The supply pin is then left with nearly the whole board ripple, and the bench ties the conventional copy's deep n-wells to that pin. The tied copy's body path then dominates its transfer, and the row is met with 6.4 dB to spare.

That margin comes from where the bench ties the deep n-wells, not from the floating wells. In a scratch copy of the conventional bench whose tied copy has its deep n-wells on vrf, the rail that carries its decoupling and tanks, the figure falls to 0.24 dB at ss_hot. A conventional design with this top level would tie its deep n-wells to the decoupled rail, so in the bench as written the tied copy is worse than a fair copy. Attempt 3 is not kept for that reason, although it meets every other row.

### Supply rejection with a vss return

The supply bench returns vss to ground directly. A scratch copy of it with the amplifier's vss returned through 0.5 nH and 0.5 ohm, as in the conventional bench, gives at tt:

| Design | Supply transfer | S21 in the same run | vdd_rejection |
|---|---|---|---|
| Before the attempts | 6.59 dB | 22.48 dB | 15.89 dB |
| Attempt 1 | 6.36 dB | 22.38 dB | 16.02 dB |
| Attempt 2 | 6.34 dB | 22.34 dB | 16.00 dB |
| Attempt 3 | -15.78 dB | 24.99 dB | 40.77 dB |

The common path thus limits supply rejection as well as tie isolation whenever vss has a return of this size, and 15.9 dB is below the 25 dB of the row.

### What the row needs

The common path has to go, and that needs a change outside the top level. One way is a separate vss pin for the input stage, carrying Ls and the input port's ground and no supply current, with the benches returning each pin on its own. The other is a differential input stage, which changes zinwa_input and the core. On the evidence of the runs with each copy's own vss as the reference, attempt 2 would then meet the row by 15 dB or more at every corner. A supply trap such as attempt 3 meets the conventional bench only while the tied copy's deep n-wells stay on the undecoupled pin.

### Runs

Each design's figures come from these commands, run in the project with that design's spice/zinwa_lna.spice in place. The design before the attempts is the one at commit d37b042.

```
signoff sim signoff/zinwa.toml BENCH --corner CORNER --samples 0
signoff sim signoff/zinwa.toml function --corner tt --samples 0
signoff sim signoff/zinwa.toml function --corner ff_hot --samples 0
signoff sim signoff/zinwa.toml sparam --corner tt --samples 10
```

BENCH is each of sparam, noise, supply, stability, kick, conventional, wells and startup, and CORNER each of tt, ss_cold, ss_hot, ff_cold and ff_hot. The function and mismatch runs were made for attempt 2 only.

The path split and the scratch benches were run as `signoff sim signoff/zinwa.toml NAME --corner CORNER --samples 0` in a copy of the project outside the repository, with one extra [[bench]] for each of them:

| Bench | Change against the project's deck |
|---|---|
| paths | Fifteen copies of the amplifier as described under Paths from the supply to the output |
| conventional_local | Copy of the conventional bench with Iref, Iconv_ref, the enable drivers (one per copy) and the port resistors returned to each copy's own vss, and rf_out read against that vss |
| conventional_rail | Copy of the conventional bench with Vtie1 and Vtie2 on xconv.vrf instead of conv_vdd (attempt 3 only) |
| supply_return | Copy of the supply bench with the amplifier's vss on a node returned through Lreturn (0.5 nH) and Rreturn (0.5 ohm) |

To rebuild attempt 2, you add the coil and the bank, and move Ld1, Ct1, Rd1, Ld2 and Ct2 from vdd to vtank:

```
Xlf vdd vtank zinwa_coil l=4n
XCtank1 vtank vss sky130_fd_pr__cap_mim_m3_1 W=90 L=90
```

with four such capacitors, XCtank1 to XCtank4. Attempt 1 replaces the coil with ten resistors, XRf1 to XRf10, each like this one:

```
XRf1 vdd vtank vss sky130_fd_pr__res_high_po W=5.73 L=0.5
```

To rebuild attempt 3 from the design before the attempts, you add the trap, move Ld1, Ct1, Rd1, Ld2 and Ct2 from vdd to vrf, and move XCdec1 to XCdec4 from vdd to vrf:

```
Xlf vdd vrf zinwa_coil l=4n
XCtrap vdd vrf sky130_fd_pr__cap_mim_m3_1 W=22.9 L=22.9
```

## On the present design

The figures above were made on commit d37b042 and the designs that they name. Since then the circuit has gained the board-ready changes: the RF pads' ESD returns (rf_in to vss, rf_out to vss_dec), the broad output match (5 um Ct2, 17 um Cout, 580 ohm Rsh, Rd1 at 2.25 um), Ls at 1.1 nH and Lg at 5.5 nH, stage 1's cascode gate decoupling and diode on the vss_in pad through a new core port, Cc1h to vss behind the 440 ohm Rh, and last the 3 nH Ltie from vss_dec to vss on the chip with Ld2 at 5.75 nH. The bench bonds both copies as the package bench does, so both carry Ltie.

Before Ltie, on the sign-off run of commit a2fce99 (extracted core and mode cell), the row was missed: isolation_gain_db was 7.14 dB at tt, 13.02 at ss_hot, 11.33 at ss_cold, -3.07 at ff_cold and 6.90 at ff_hot, and at ff_cold the ZINWA copy passed -33.6 dB of supply ripple to rf_out and the conventional copy -36.7 dB. Between d37b042 and that run the bench gave no figure: first the conventional copy's pw1 tap lay on a net of its own after the pad node was renamed, then the ZINWA copy had mu under 1 near 11 GHz until Rh damped the cascode gate's loop.

With Ltie, on the sign-off run of commit def2503 (CI on a clean clone, extracted core and mode cell, the circuit of commit caaaa91), the row is met at every corner: isolation_gain_db is 22.99 dB at tt, 23.28 at ss_hot, 23.84 at ss_cold, 14.68 at ff_cold and 30.71 at ff_hot, against the specification's 6 dB. At ff_cold the ZINWA copy passes -46.1 dB to rf_out and the conventional copy -31.4 dB. Ltie was added for the output match over the vss_dec bond (runs/real_board.md), not for this row, and why it moves the row this far has not been analysed.

Commit 9a3c493 lengthened Mb2 and commit 6b70fff took it back, so the netlists and layout from 6b70fff to 8f30f0b are those of commit 4fb54ed (`git diff 4fb54ed 6b70fff -- spice layout` is empty). On the present netlists: commit 8586f8c changed the mode cell's wake-up delay alone (the delay capacitor on the rail through 10 kohm, the trickle's diode at 3 um), a branch that carries no signal and rests at vss in amplify. Against commit 8f30f0b, `signoff sim signoff/zinwa.toml` of the sparam, stability, package, package_bypass, supply, kick, twotone, conventional and bypass benches at tt and ff_cold moved S11, S21 and S22 by at most 0.01 dB, mu by under 0.0001, the two-tone IIP3 by 0.001 dB, the supply rejection by at most 0.05 dB and the conventional bench's isolation by at most 0.13 dB (ff_cold). In the sign-off run of commit 10ac501, on the present circuit, isolation_gain_db is 22.90 dB at tt, 23.24 at ss_hot, 23.78 at ss_cold, 14.56 at ff_cold and 30.71 at ff_hot.

Commit 73ae929 added the mode cell's supply-rise hold (five devices on its wake-up delay, off at the operating point and carrying no signal) and redrew the mode cell. Against the CI run of commit af7d023, the spec stage of the sign-off run of commit 9b652c3 moved S11, S21 and S22 by at most 0.07 dB (the package bench's S22 at tt), mu by under 0.00001, the model's IIP3 by 0.01 dB, the package bench's supply rejection by at most 0.27 dB and the conventional bench's isolation by at most 0.63 dB (ff_cold). In that run isolation_gain_db is 22.63 dB at tt, 23.14 at ss_hot, 23.58 at ss_cold, 13.93 at ff_cold and 31.61 at ff_hot; the runs of this record were not run again.
