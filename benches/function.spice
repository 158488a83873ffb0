ZINWA tone gain from enable

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* KLU solves the extracted core's matrix in this long transient about twice as
* fast as the default solver, with the same gain to four decimals.
.option klu

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink and enable at 0.2 us
Iref iref 0 50u
Ven enpin 0 pwl(0 0 0.2u 0 0.2001u {vdd})
Ren enpin en 1k

* -30 dBm available at 2.44 GHz from 3 us, 2.8 us after enable
V1 e1 0 dc 0 sin(0 20m 2.44e9 3u)
R1 e1 rf_in 50
R2 rf_out 0 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.control
set num_threads=1
save v(e1) v(rf_out)
tran 10p 3.5u 2.9u
.endc

.include measure_tone.spice
.end
