* Stage 1 block bench for the model: impedances, transfer, S21 and noise

* The transients for the cubic and quintic terms are model_input_tone.spice,
* which runs as jobs of their own beside this deck.
.include model_input_circuit.spice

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
.endc
