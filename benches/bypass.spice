ZINWA bypass path

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink, enable and bypass
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k
Vbypass bypin 0 {vdd}
Rbypass bypin bypass 1k

* ports, with two tones of -15 dBm available each at port 1
V1 e1 0 dc 0 ac 1 sin(0 112.5m 2.44e9 0)
V1b e2 e1 dc 0 sin(0 112.5m 2.45e9 0)
R1 e2 rf_in 50
V2 e3 0 dc 0 ac 0
R2 e3 rf_out 50

Xdut rf_in rf_out en bypass iref vdd 0 0 0 zinwa_lna

.control
set num_threads=1
optran 1 1 1 0 10u 0
op
let bypass_ma = -1000*i(vsupply)
print bypass_ma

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

save v(rf_out)
tran 2p 300n 190n 2p
set twotone_level = -15
.endc

.include measure_twotone.spice
.end
