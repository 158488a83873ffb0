* Model bench

* Two tones of -35 dBm available each at 2.44 and 2.45 GHz, as on the
* transistors, and noiseless ports for the noise figure
V1 e1 0 dc 0 ac 1 sin(0 11.25m 2.44e9 0)
V1b e2 e1 dc 0 sin(0 11.25m 2.45e9 0)
Vcomp e3 e2 dc 0 sin(0 0 2.44e9 0)
R1 e3 rf_in 50 noisy=0
R2 rf_out 0 50 noisy=0

Xmodel rf_in rf_out zinwa_lna_model

.control
set num_threads=1
op
noise v(rf_out) V1 lin 3 2.40e9 2.48e9
.endc

.include measure_nf.spice

.control
* S21 at 2.40, 2.44 and 2.48 GHz
ac lin 3 2.40e9 2.48e9
let s21_low_db = db(2*v(rf_out)[0])
let s21_db = db(2*v(rf_out)[1])
let s21_high_db = db(2*v(rf_out)[2])
print s21_low_db s21_db s21_high_db

save v(rf_out)
tran 2p 300n 190n 2p
.endc

.include measure_twotone.spice

* One tone swept from -40 dBm to 0 dBm available, for the compression point
.control
alter @v1[sin] = [ 0 0 2.44e9 0 ]
alter @v1b[sin] = [ 0 0 2.45e9 0 ]
set compression_levels = ( -40 -30 -28 -26 -24 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 )
.endc

.include measure_compression.spice
