ZINWA S-parameters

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

* ports, port 1 driven first
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.control
set num_threads=1
op
ac lin 61 2.3e9 2.6e9
let s21 = db(2*v(rf_out))
let s11 = db(2*v(rf_in)-1)
meas ac s21_min_db min s21 from=2.40e9 to=2.48e9
meas ac s11_max_db max s11 from=2.40e9 to=2.48e9
meas ac s21_db find s21 at=2.44e9

* drive port 2 for the output match
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac lin 61 2.3e9 2.6e9
let s22 = db(2*v(rf_out)-1)
meas ac s22_max_db max s22 from=2.40e9 to=2.48e9
meas ac s22_db find s22 at=2.44e9
setplot ac1

* write the curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata sparam.dat s21 s11
.endc
.end
