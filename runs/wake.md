# Wake-up and preset attempts

The sleep bench (benches/sleep.spice) holds iref off with en low, raises iref and en together at 10 us, and then stops iref for 1 ms with en high. It prints the sleep current, the wake-up time (iref on to the replica well pwq within 0.1 V of its potential in the final .op) and the preset error (the farther of pw1 and pw2 from its .op potential 100 ns after each release of the wells). The rows are sleep_current (at most 1 uA), wake_up (at most 150 us) and wake_preset_error (at most 100 mV) at every corner. Every figure below comes from the sleep bench on the extracted core with the mode cell from its schematic. Attempts 1 and 2 and the delay study changed a scratch copy of the extracted netlist, with ideal capacitors and an ideal delay; attempts 3 and 4 ran from the sources with `signoff sim signoff/zinwa.toml sleep --corner C --samples 0`. The earlier runs had the dropout from 200 us; attempts 3 and 4 start it at 300 us, after the bias-good delay.

## Before: bias-good follows the mirror current

Bias-good rose about 0.1 us after iref returned, so the wells were released about 1.2 us after the wake edge.

| Corner | Wake-up (us) | Preset error (mV) |
|---|---|---|
| tt | 0.096 | 62.7 |
| ss_hot | 7.95 | 123.3 |
| ss_cold | 7.67 | 168.6 |
| ff_cold | refused | 263.9 |
| ff_hot | 37.9 | 239.1 |

When iref returns, the replica's gates rise from about 0.2 V to about 0.7 V and their depletion charge lifts the replica well by about 0.33 V within 0.1 us, at every corner. Its tub is small (about 0.15 pF), so the step is large. At ff_cold the well goes from 0.16 V in sleep to 0.49 V, against 0.26 V in the .op, and then relaxes with a time constant near 1 ms: it is still 0.19 V high at 200 us, and the wake-up time is refused. At tt and ss_cold the final potential lies above the sleep potential, and the same step carries the well most of the way.

## Attempt 1: a capacitor on the replica well alone

An ideal capacitor from pwq to vss, with bias-good as before. The measurement then refused a well that never left its band, which is marked "in band".

| Corner | 300 fF: wake-up (us) | 300 fF: preset error (mV) | 600 fF: wake-up (us) | 600 fF: preset error (mV) |
|---|---|---|---|---|
| tt | 13.5 | 253 | 30.5 | 306.9 |
| ss_hot | in band | 44.8 | in band | 19.2 |
| ss_cold | 52.3 | 308.9 | 99.9 | 355.7 |
| ff_cold | 0.070 | 75.4 | 0.071 | 25.1 |
| ff_hot | 62.6 | 151 | 0.107 | 103.3 |

With 600 fF the wake-up row holds at every corner once a well that stays in its band counts as awake, but the preset error grows at tt and ss_cold: the wells are still released 1.2 us after the wake edge, and the replica no longer gets there on the step. Not kept alone.

## Attempt 2: cancelling the step from iref

An ideal capacitor from iref, which falls by about 1 V when the mirror current returns, to pwq, to take back the depletion charge.

| Corner | 30 fF: wake-up (us) | 30 fF: preset error (mV) | 60 fF: wake-up (us) | 60 fF: preset error (mV) |
|---|---|---|---|---|
| tt | 6.0 | 231 | 15.1 | 353.6 |
| ss_hot | 0.42 | 64.1 | 0.085 | 37.2 |
| ss_cold | 29.8 | 316.7 | 55.6 | 444 |
| ff_cold | 0.083 | 64.7 | refused | 109.4 |
| ff_hot | 37.5 | 178.3 | 0.074 | 92.6 |

60 fF with 300 fF to vss as well gave 32.5, 0.082, 103.9 us, refused and refused. The step that hurts at the fast corners helps at tt and ss_cold, where the well must rise, so cancelling it trades one corner for another. Not kept.

## Study: how long bias-good must wait

With 600 fF on the replica well, bias-good was replaced by an ideal delay (a behavioural RC of 20, 50 or 100 us, reset at once when the mirror current stops).

| Corner | 20 us (mV) | 50 us (mV) | 100 us (mV) |
|---|---|---|---|
| tt | 122.9 | 16.2 | 16.2 |
| ss_hot | 16.9 | 13.7 | 9.2 |
| ss_cold | 280 | 157.2 | 22.8 |
| ff_cold | 25.0 | 25.0 | 25.1 |
| ff_hot | 99.5 | 94.6 | 88.0 |

The preset error is the farther release of the two. The delay must exceed about 75 us at ss_cold, where the replica charges slowest. At ff_hot about 80 mV remain at any delay, because the preset followers stop about 70 mV above a replica near 0 V.

## Attempt 3: a trickle that charges a delay node up

A 0.6 pF MIM capacitor on the replica well (drawn), and in the mode cell two 15 um PMOS in series off the mirror (about 25 nA) charging an 8 pF PMOS capacitor, with a latch to vdd once the inverter trips and a reset device to vss when the mirror current stops. Bias-good followed the delay node.

| Corner | Wake-up (us) | Preset error (mV) | Bias-good delay (us) |
|---|---|---|---|
| tt | 21.9 | 14.1 | 134.0 |
| ss_hot | 0 | 7.4 | 153.7 |
| ss_cold | 69.7 | 25.4 | 76.9 |
| ff_cold | 0.071 | 36.1 | 124.8 |
| ff_hot | 1.65 | 89.2 | 130.3 |

The sleep rows held at every corner, but the forced-well sweeps of the wells bench found no operating point at ff_cold: dynamic gmin, true gmin and source stepping all failed. The same devices with bias-good taken from the mirror sense converged, so the failure came from the internal enable hanging on a node that only the trickle pulls up, while gmin pulls every node down. Not kept.

## Attempt 4: a trickle that discharges a delay node

The 0.6 pF MIM capacitor on the replica well stays, moved to the end of the resistor row so that the core keeps its width (doc/failures.rst). In the mode cell a 1.5 uA mirror unit into a diode biases a 15 um NMOS trickle of about 20 nA, which empties an 8 pF NMOS capacitor. A PMOS on the mirror sense fills it when iref stops, so that bias-good falls within 0.22 us, and a weak latch holds it at vss once bias-good is high. In amplify mode the delay node sits at vss, where gmin also pulls it.

| Corner | Sleep current (uA) | Wake-up (us) | Preset error (mV) | Bias-good delay (us) | Bias-good fall (ns) |
|---|---|---|---|---|---|
| tt | 0.0011 | 21.8 | 15.9 | 114.6 | 168 |
| ss_hot | 0.0034 | 0 | 12.0 | 124.8 | 218 |
| ss_cold | 0.0000044 | 69.2 | 22.8 | 108.5 | 214 |
| ff_cold | 0.00028 | 0.071 | 31.6 | 102.4 | 135 |
| ff_hot | 0.101 | 0.14 | 91.7 | 91.0 | 179 |

These come from `signoff run signoff/zinwa.toml` (build/signoff/zinwa/spec/values.csv and the sleep logs). Every sleep row is met at every corner. The wells bench runs all its sweeps at every corner once each sweep point may take 200 Newton steps (doc/failures.rst), with the rerun at gmin 1e-18 moving the wells by 0.29 mV at ff_cold. ff_hot keeps the least margin, 8.3 mV, from the follower floor above.

## The board changes after attempt 4

The tables above were made on commit 12df248. Since then the circuit has gained the board-ready changes: the RF pads' ESD returns (rf_in to vss, rf_out to vss_dec), the broad output match (6 nH Ld2, 5 um Ct2, 17 um Cout, 580 ohm Rsh, Rd1 at 2.25 um), Ls at 1.1 nH and Lg at 5.5 nH, stage 1's cascode gate decoupling and diode on the vss_in pad through a new core port, Cc1h to vss behind the 440 ohm Rh, and last the 3 nH Ltie from vss_dec to vss with Ld2 at 5.75 nH. None of these touches the mirror, the replica or the bias-good delay, and the sign-off run of commit def2503 (extracted core and mode cell, run in CI on a clean clone) gives: sleep current 0.0011 uA at tt and 0.101 uA worst (ff_hot), wake-up 21.7 us at tt and 69.0 us worst (ss_cold), preset error 15.4 mV at tt and 92.3 mV worst (ff_hot), against 1 uA, 150 us and 100 mV. The attempts above were not run again.

## Attempt 5: the delay capacitor on the rail (kept)

Attempt 4 returned its capacitor to vss, so at a power-up from 0 V its delay node started at 0 V, which reads as expired, and the reset that fills it acts only while the mirror sense is low, which never happens when iref rises with the supply. The powerup and powerup_late benches (a power-up from 0 V with no operating point, en rising with the supply or 50 us later) showed the stages released on an unsettled replica: S21 at the released wells 0.78 dB from its .op figure at tt and 1.15 dB at ss_cold, and 0.85 dB at ss_cold with en 50 us later (commit e158f60). Attempt 3's charging node failed the wells bench's operating point, so the delay node still falls to vss when it expires. The capacitor now sits between the delay node and the rail, as an 8 pF p-channel device in accumulation in an n-well of its own on the node, so a discharged capacitor reads as not ready at power-up as after sleep. Its gate reaches the rail through 10 kohm (Rcg), which keeps the n-well's capacitance to the substrate from joining the rail to vss at RF (doc/failures.rst), and the trickle's diode is 3 um instead of 2 um, so that the delay outlasts the replica's settling from power-up at the cold corners.

| Corner | Sleep current (uA) | Wake-up (us) | Preset error (mV) | Bias-good delay (us) | Bias-good fall (ns) | Bias-good after power-up (us) | Power-up shift (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.0011 | 21.7 | 15.5 | 144.5 | 198 | 136.0 | 0.043 |
| ss_hot | 0.0034 | 0 | 8.9 | 144.6 | 282 | 135.4 | 0.011 |
| ss_cold | 0.0000044 | 69.0 | 25.2 | 152.3 | 291 | 144.6 | 0.059 |
| ff_cold | 0.00028 | 0.071 | 33.0 | 136.5 | 146 | 129.7 | 0.097 |
| ff_hot | 0.101 | 4.3 | 91.1 | 101.8 | 218 | 95.2 | 0.195 |

These come from `signoff run signoff/zinwa.toml` of commit 10ac501, whose circuit is that of commit 8586f8c (extracted core and drawn mode cell; the sleep, powerup and powerup_late logs). The power-up shift is the larger of the two power-up benches. Every sleep and power-up row is met at every corner. The two power-up benches have since become one deck that raises en from en_delay (0 or 50 us); `signoff sim signoff/zinwa.toml powerup` on commit 48ca9d3 gives the same figures within 0.002 dB at tt, ss_hot, ss_cold and ff_cold, and 0.184 and 0.190 dB at ff_hot, where a release 1 us after the stages start lands a few millivolts apart with small changes of the waveform.

## Attempt 6: the delay held while the supply rises (kept)

The powerup bench gained supply ramps of 0.5 and 0.6 ms (rows powerup_ramp_shift and powerup_ramp_settling), with iref from a sink whose 50 uA rise with the supply and fall away below about 0.2 V at the pin, and en rising with the supply or 50 us after the supply reaches vdd. A run is judged only where the stages start after the supply reaches vdd. On commit ed2878b, which has attempt 5's circuit, the delay ran out on the ramp. In the mode cell of commit 73ae929 the rail's slope drives a 5 pF capacitor into a diode whose twenty-fold copy opens a switch in series with the trickle, so the delay does not run while the supply rises faster than about 1 V/ms at ss_cold. Each cell gives the S21 shift at the first release and, in brackets, the stages' start in microseconds from the start of the ramp; "before vdd" is a run whose bias-good rose at the time given, before the supply reached vdd, which the bench does not judge.

| Corner | Ramp | en | ed2878b | 73ae929 |
|---|---|---|---|---|
| tt | 0.5 ms | with the supply | before vdd (462) | 0.037 dB (682) |
| tt | 0.5 ms | 50 us after vdd | 0.043 dB (550) | 0.039 dB (682) |
| tt | 0.6 ms | with the supply | before vdd (515) | 0.043 dB (779) |
| tt | 0.6 ms | 50 us after vdd | 0.043 dB (650) | 0.046 dB (779) |
| ss_hot | 0.5 ms | with the supply | before vdd (473) | 0.001 dB (726) |
| ss_hot | 0.5 ms | 50 us after vdd | 0.036 dB (550) | 0.001 dB (726) |
| ss_hot | 0.6 ms | with the supply | before vdd (526) | 0.006 dB (822) |
| ss_hot | 0.6 ms | 50 us after vdd | 0.040 dB (650) | 0.004 dB (822) |
| ss_cold | 0.5 ms | with the supply | 0.633 dB (544) | 0.060 dB (676) |
| ss_cold | 0.5 ms | 50 us after vdd | 0.578 dB (550) | 0.060 dB (676) |
| ss_cold | 0.6 ms | with the supply | 0.765 dB (623) | 0.060 dB (774) |
| ss_cold | 0.6 ms | 50 us after vdd | 0.514 dB (650) | 0.060 dB (774) |
| ff_cold | 0.5 ms | with the supply | before vdd (448) | 0.097 dB (653) |
| ff_cold | 0.5 ms | 50 us after vdd | 0.097 dB (550) | 0.097 dB (653) |
| ff_cold | 0.6 ms | with the supply | before vdd (502) | 0.097 dB (751) |
| ff_cold | 0.6 ms | 50 us after vdd | 0.097 dB (650) | 0.097 dB (751) |
| ff_hot | 0.5 ms | with the supply | before vdd (400) | 0.127 dB (643) |
| ff_hot | 0.5 ms | 50 us after vdd | 0.143 dB (550) | 0.127 dB (643) |
| ff_hot | 0.6 ms | with the supply | before vdd (457) | 0.122 dB (740) |
| ff_hot | 0.6 ms | 50 us after vdd | 0.136 dB (650) | 0.122 dB (740) |

Both columns come from `signoff sim signoff/zinwa.toml powerup` on a clean checkout of the commit (extracted core and mode cell). On the 0.2 us ramp of the older rows the worst shift went from 0.190 to 0.164 dB (ff_hot) and the settling stays at most 1.49 us; bias-good now rises 158 to 241 us after the supply starts, against 95 to 145 us, because the hold lets go some 30 to 105 us after the supply stops (longest at ss_hot). In the sleep bench of the same run the wake-up and preset error moved by at most 0.03 us and 0.1 mV, the bias-good delay after sleep by at most 1.3 us (102.0 to 153.6 us), and bias-good falls within 0.31 us of the mirror current stopping (0.29 us before).

Other ramps on commit 73ae929, from `signoff sim signoff/zinwa.toml powerup --corner C --at ramp=R --at en_delay=0,50u` (with `--at vdd=1.62 --at temp=-40` for the typical process at 1.62 V and -40 C, and `--at vdd=1.98` for the slow process at 1.98 V and -40 C). Each cell gives the shift with en rising with the supply and with en 50 us after vdd.

| Ramp | ss_cold | tt, 1.62 V, -40 C | ss, 1.98 V, -40 C |
|---|---|---|---|
| 0.1 ms | 0.059 and 0.060 dB | 0.061 and 0.060 dB | |
| 0.2 us | | | 0.005 and 0.005 dB |
| 0.3 ms | 0.059 and 0.060 dB | 0.060 and 0.060 dB | |
| 0.4 ms | 0.060 and 0.060 dB | 0.061 and 0.060 dB | |
| 0.5 ms | | | 0.005 and 0.005 dB |
| 0.7 ms | 0.060 and 0.060 dB | 0.061 and 0.061 dB | |
| 1 ms | 0.060 and 0.060 dB | 0.059 and 0.061 dB | 0.005 and 0.005 dB |
| 1.5 ms | 0.060 and 0.060 dB | before vdd (1417) and 0.060 dB | |
| 2 ms | before vdd (1790) and 0.060 dB | before vdd (1724) and 0.060 dB | before vdd (1779) and 0.005 dB |
| 5 ms | before vdd (3856) and 0.060 dB | before vdd (3786) and 0.061 dB | |

Where the supply rises slower than about 1 V/ms the hold no longer stops the trickle, the delay runs on the ramp, and with en rising with the supply the stages start before the supply reaches vdd. Those first releases, at a supply still rising, are not judged by the bench and were not otherwise measured. With en raised 50 us after the supply is up, the stages start on a replica that has followed the ramp, and the shift stays at 0.06 dB.
