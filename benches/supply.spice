ZINWA supply rejection

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply feed, ripple ahead of the feed
Vsupply board 0 dc {vdd} ac 1
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink and enable
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k

* ports, port 1 terminated for the ripple run
V1 e1 0 dc 0 ac 0
R1 e1 rf_in 50
R2 rf_out 0 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.control
set num_threads=1
op

* put ripple on the board supply
ac lin 5 2.42e9 2.46e9

* drive port 1 with the supply quiet
alter @vsupply[acmag] = 0
alter @v1[acmag] = 1
ac lin 5 2.42e9 2.46e9
.endc

.include measure_rejection.spice
.end
