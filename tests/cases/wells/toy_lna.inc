* Linear stand-in for the amplifier with two leaky wells

* Each well leaks to 0.4 V through its own resistor, and the gain from rf_in
* to rf_out is 10 * (1 + v(pw1) - 0.4), so S21 is 20 dB at the .op potential.
* The stages sink 3 mA and 1.2 mA through loads named and nested as in
* zinwa_lna, and Rd1 (30 ohm) carries a quarter of stage 1 against the 10 ohm
* coil.
.subckt toy_lna rf_in rf_out en
Xcore en pw1 dnw1 pw2 dnw2 vpre1 vpre2 toy_core
Rleak1 pw1 rest {rleak1}
Rleak2 pw2 rest {rleak2}
Vrest rest 0 0.4
Cwell1 pw1 0 2p
Cwell2 pw2 0 2p
Rfloat1 pw1 dnw1 30k
Rfloat2 pw2 dnw2 30k
Rin rf_in 0 50
Bgain rf_out 0 v = 10 * (1 + v(pw1) - 0.4) * v(rf_in)

* stage loads
Vsupply vdd 0 1.8
Xpassives vdd d1 d2 toy_passives
Istage1 d1 0 3m
Istage2 d2 0 1.2m
.ends toy_lna

.subckt toy_passives vdd d1 d2
Xld1 vdd d1 toy_coil
XRd1 d1 vdd toy_resistor
Xld2 vdd d2 toy_coil
.ends toy_passives

.subckt toy_coil a b
L1 a mid 1n
R1 mid b 10
.ends toy_coil

* head and body in series, as the kit builds res_high_po
.subckt toy_resistor r0 r1
rhead r0 rb 10
rbody rb r1 20
.ends toy_resistor
