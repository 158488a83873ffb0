ZINWA two-tone intercept on the transistors

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink, enabled from the .op
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k

* two tones of -35 dBm available each, 10 MHz apart
V1 e1 0 dc 0 sin(0 11.25m 2.44e9 0) 
V1b e2 e1 dc 0 sin(0 11.25m 2.45e9 0)
R1 e2 rf_in 50
R2 rf_out 0 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.control
set num_threads=1
save v(rf_out) v(e2)
tran 2p 300n 190n 2p

.endc

.include measure_twotone.spice
.end
