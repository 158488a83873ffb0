* Stage 1 block bench for the model

* The whole amplifier is driven at rf_in. Stage 1 is seen at d1, where it
* drives its tank and the interstage capacitor into stage 2, its load.
.include model_stages.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink and enable
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k

* two-tone source with noiseless ports, and a probe current into d1
V1 e1 0 dc 0 ac 1 sin(0 0 2.44e9 0)
V1b e2 e1 dc 0 sin(0 0 2.45e9 0)
R1 e2 rf_in 50 noisy=0
R2 rf_out 0 50 noisy=0
Iprobe 0 d1 dc 0 ac 0

Xdut rf_in rf_out d1 d1 d2 en 0 iref vdd 0 0 0 zinwa_stages

.control
set num_threads=1
op

* noise figure of the whole amplifier
noise v(rf_out) V1 lin 3 2.40e9 2.48e9
.endc

.include measure_nf.spice

.control
* Take the noise density at d1 from the second spectrum, plot noise3,
* because each noise run adds two plots after op1.
noise v(d1) V1 lin 3 2.40e9 2.48e9
setplot noise3
let noise_d1 = onoise_spectrum[1]
print noise_d1

* input impedance, transfer to d1 and S21 at 2.40, 2.44 and 2.48 GHz
ac lin 3 2.40e9 2.48e9
let zin = 50*v(rf_in)/(v(e2) - v(rf_in))
let zin_re_low = real(zin[0])
let zin_im_low = imag(zin[0])
let zin_re = real(zin[1])
let zin_im = imag(zin[1])
let zin_re_high = real(zin[2])
let zin_im_high = imag(zin[2])
let transfer = mag(v(d1)[1])
let s21_low_db = db(2*v(rf_out)[0])
let s21_db = db(2*v(rf_out)[1])
let s21_high_db = db(2*v(rf_out)[2])
print zin_re_low zin_im_low zin_re zin_im zin_re_high zin_im_high transfer
print s21_low_db s21_db s21_high_db

* admittance at d1 with the source quiet
alter v1 acmag=0
alter iprobe acmag=1
ac lin 3 2.40e9 2.48e9
let yd = 1/v(d1)
let yd_re_low = real(yd[0])
let yd_im_low = imag(yd[0])
let yd_re = real(yd[1])
let yd_im = imag(yd[1])
let yd_re_high = real(yd[2])
let yd_im_high = imag(yd[2])
print yd_re_low yd_im_low yd_re yd_im yd_re_high yd_im_high
alter v1 acmag=1
alter iprobe acmag=0

* Drive one tone of -12.5 dBm available at 2.44 GHz, near the transistors'
* compression point at tt (runs/compression.md), for the quintic term.
* measure_products prints its products too, but the two-tone run below
* prints them again, later, and the fit reads the last value of each name.
set big = 150m
let big_drive_amplitude = $big
print big_drive_amplitude
alter @v1[sin] = [ 0 $big 2.44e9 0 ]
save v(d1)
tran 2p 300n 190n 2p
let tone_output = v(d1)
.endc

.include measure_products.spice

.control
let big_tone = tone_low
print big_tone

* Drive two tones of -35 dBm available at 2.44 and 2.45 GHz, as the
* transistor bench does, and keep the drive in a variable, which outlasts
* the change of plot.
set drive = 11.25m
let drive_amplitude = $drive
print drive_amplitude
alter @v1[sin] = [ 0 $drive 2.44e9 0 ]
alter @v1b[sin] = [ 0 $drive 2.45e9 0 ]
save v(d1)
tran 2p 300n 190n 2p
let tone_output = v(d1)
.endc

.include measure_products.spice
