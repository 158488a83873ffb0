ZINWA noise figure

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink and enable
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k

* Both port resistors are noiseless, and the measurement adds the noise of
* a 290 K source. An instance temp on a resistor is not usable here, because
* ngspice adds tnom in Celsius to its noise temperature (temp=16.85 gives 317 K).
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50 noisy=0
R2 rf_out 0 50 noisy=0

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.control
set num_threads=1
op
noise v(rf_out) V1 lin 31 2.3e9 2.6e9
.endc

.include measure_nf.spice

.control
* write the noise figure over the band for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise.dat nf_curve
.endc
.end
