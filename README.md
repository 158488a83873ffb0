# ZINWA

ZINWA is a 2.4 GHz low-noise amplifier for a SKY130 transceiver that shares its supply with a digital baseband. It has two cascode stages of nfet_01v8, each in its own deep n-well tub. A res_high_po resistor joins each stage's p-well to its deep n-well and neither well is tied to a rail, so supply ripple no longer reaches the transistor bodies through the deep n-well junction. Impact ionisation in the common-gate devices lifts each p-well to a small forward body bias, and the bias mirror's reference devices sit in the same well, so the stage currents follow the well.

```
            vdd (1 nH, 0.5 ohm from the board, 72 pF MIM on chip)
               |                                  |                       |
 rf_in --Cin--Lg--+ g1                        Ld1 || Ct1 || Rd1      Ld2 || Ct2
                  |                               | d1                    | d2
             +----+----------------+              +--Cc--+ g2        +----+--Cout-- rf_out
             | zinwa_input  M1 M2  |---------------------| zinwa_gain M3 M4 |
             |   p-well pw1        |                     |   p-well pw2     |
             +--+------------------+                     +--+---------------+
                | s1                                        |
                Ls            zinwa_bias: PMOS mirror from iref, cascode references
                |             in each well, gate filters, enable gating and timer
               vss            zinwa_well (x2): Rfloat and start-up switch per well
```

## Status

The whole amplifier is built as a first cut in transistors, except the replica that drives the well preset node. The figures below come from the schematic (spice/, simulated by `signoff run signoff/zinwa.toml`). The model and the layout are not built yet. Every row that is not met or not built yet is listed in signoff/pending, which `make test` prints.

| Row | Limit | Worst over the five corners (schematic) |
|---|---|---|
| S21, 2.40 to 2.48 GHz | at least 10.5 dB | 25.0 dB at ff_hot |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -11.0 dB at ss_cold |
| S21 over 10 mismatch samples at tt | at least 10.5 dB | 26.9 dB |
| Tone gain from enable, tt | at least 10.5 dB | 27.5 dB |

The full table of the last run, with the corner of each figure, is written to spec/table.md.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| zinwa_lna | rf_in rf_out en iref vdd vss | Top level with coils, coupling, tank and decoupling capacitors and the well diodes |
| zinwa_core | g1 s1 d1 g2 d2 en iref vdd vss pw1 dnw1 pw2 dnw2 | The future drawn core |
| zinwa_input | g s d cas pw vss | Inductively degenerated cascode M1, M2 |
| zinwa_gain | g d cas pw vss | Tuned-load cascode M3, M4 |
| zinwa_bias | iref en vdd vss g1 g2 cas1 cas2 pw1 pw2 preset vpre1 vpre2 | Mirror, references, gate feeds, enable, timer |
| zinwa_well | pw dnw vpre preset vss | Rfloat and the start-up switch |
| zinwa_welldiodes | pw1 dnw1 pw2 dnw2 vss | Kit pw2dn and ps2dn junctions from estimated well areas |
| zinwa_coil | a b | Lumped coil with Q = 12 at 2.44 GHz |

iref must sink 50 uA to vss. en is a 1.8 V CMOS input.

## Set-up and use

The project needs ngspice 45, tclsh, make and `signoff`, the sign-off command, which must be on your PATH. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

```
make          # typical-corner characterisation (S-parameters and tone gain)
make test     # measurement tests, signoff run on every configuration, open items
```
