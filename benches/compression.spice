ZINWA compression on the transistors

* One tone at 2.44 GHz, swept in available power from -40 dBm, through the
* 1 dB compression point, with the gain of each step. A record, too long for
* every landing: the model bench gives P1dB at every corner.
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

Vcomp e1 0 dc 0 sin(0 0 2.44e9 0)
R1 e1 rf_in 50
R2 rf_out 0 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.control
set num_threads=1
set compression_levels = ( -40 -30 -26 -24 -22 -20 -18 -16 -14 -12 -10 )
.endc

.include measure_compression.spice
.end
