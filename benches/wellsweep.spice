ZINWA forced-well sweeps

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

* ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
R2 rf_out 0 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.include well_forcing.spice

* As in the wells bench, a point of the forced-well sweeps at ff_cold may need
* more than the default 50 Newton steps while the free well follows; with 50
* the second well's sweep found no operating point past 0 V. The tolerances
* are the default ones.
.option itl2=200

.control
set num_threads=1
.endc

.include measure_wellsweep.spice
.end
