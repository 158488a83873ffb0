* Stage 2 block bench for the model: admittances, transfer and noise

* The transients for the cubic and quintic terms are model_gain_tone.spice,
* which runs as jobs of their own beside this deck.
.include model_gain_circuit.spice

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
.endc
