* Stage 2 block bench for the model

* The interstage capacitor is driven alone from its near plate c1, and stage 2
* is seen at d2, where it drives its tank and the output capacitor into the
* 50 ohm load. Stage 1 keeps its bias and its tank on d1, with the input
* terminated.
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

* two-tone drive at c1, noiseless terminations, and a probe current into d2
Vdrive c1 cb dc 0 ac 1 sin(0 0 2.44e9 0)
Vdriveb cb 0 dc 0 sin(0 0 2.45e9 0)
R1 rf_in 0 50 noisy=0
R2 rf_out 0 50 noisy=0
Iprobe 0 d2 dc 0 ac 0

Xdut rf_in rf_out c1 d1 d2 en 0 iref vdd 0 0 0 zinwa_stages

.control
set num_threads=1
op

* noise density at d2, with c1 held by the drive
noise v(d2) Vdrive lin 3 2.40e9 2.48e9
setplot noise1
let noise_d2 = onoise_spectrum[1]
print noise_d2

* input admittance at c1, transfer to d2 and from d2 to rf_out
ac lin 3 2.40e9 2.48e9
let yin = -i(vdrive)/v(c1)
let yin_re_low = real(yin[0])
let yin_im_low = imag(yin[0])
let yin_re = real(yin[1])
let yin_im = imag(yin[1])
let yin_re_high = real(yin[2])
let yin_im_high = imag(yin[2])
let transfer = mag(v(d2)[1])
print yin_re_low yin_im_low yin_re yin_im yin_re_high yin_im_high transfer

* admittance at d2 with the drive quiet, and the share of it that the
* output capacitor and the load draw
alter vdrive acmag=0
alter iprobe acmag=1
ac lin 3 2.40e9 2.48e9
let yd = 1/v(d2)
let yd_re_low = real(yd[0])
let yd_im_low = imag(yd[0])
let yd_re = real(yd[1])
let yd_im = imag(yd[1])
let yd_re_high = real(yd[2])
let yd_im_high = imag(yd[2])
let zout = 50*(v(d2)/v(rf_out) - 1)
let zout_re = real(zout[1])
let zout_im = imag(zout[1])
print yd_re_low yd_im_low yd_re yd_im yd_re_high yd_im_high zout_re zout_im

* Drive one tone of 530 mV at 2.44 GHz, about what stage 1 gives for -12.5 dBm
* at rf_in, near the transistors' compression point at tt, for the quintic
* term. measure_products prints its products too, but the two-tone run below
* prints them again, later, and the fit reads the last value of each name.
set big = 530m
let big_drive_amplitude = $big
print big_drive_amplitude
alter @vdrive[sin] = [ 0 $big 2.44e9 0 ]
save v(d2)
tran 2p 300n 190n 2p
let tone_output = v(d2)
.endc

.include measure_products.spice

.control
let big_tone = tone_low
print big_tone

* Drive two tones of 40 mV at 2.44 and 2.45 GHz, about what stage 1 gives
* for -35 dBm at rf_in, and keep the drive in a variable, which outlasts the
* change of plot.
set drive = 40m
let drive_amplitude = $drive
print drive_amplitude
alter @vdrive[sin] = [ 0 $drive 2.44e9 0 ]
alter @vdriveb[sin] = [ 0 $drive 2.45e9 0 ]
save v(d2)
tran 2p 300n 190n 2p
let tone_output = v(d2)
.endc

.include measure_products.spice
