* Linear stand-in for the amplifier with two leaky wells

* Each well leaks to 0.4 V through its own resistor, and the gain from rf_in
* to rf_out is 10 * (1 + v(pw1) - 0.4), so S21 is 20 dB at the .op potential.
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
.ends toy_lna
