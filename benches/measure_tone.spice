* Tone gain at 2.44 GHz

.control
* place the window on 732 whole periods
let tone_frequency = 2.44e9
let tone_start = 3.2u
let tone_stop = 3.5u

* correlate both waveforms with the tone
let tone_cos = cos(2*pi*tone_frequency*time)
let tone_sin = sin(2*pi*tone_frequency*time)
let source_cos = v(e1)*tone_cos
let source_sin = v(e1)*tone_sin
let output_cos = v(rf_out)*tone_cos
let output_sin = v(rf_out)*tone_sin
meas tran source_cos_integral integ source_cos from=$&tone_start to=$&tone_stop
meas tran source_sin_integral integ source_sin from=$&tone_start to=$&tone_stop
meas tran output_cos_integral integ output_cos from=$&tone_start to=$&tone_stop
meas tran output_sin_integral integ output_sin from=$&tone_start to=$&tone_stop
let source_amplitude = 2/(tone_stop - tone_start)*sqrt(source_cos_integral^2 + source_sin_integral^2)
let output_amplitude = 2/(tone_stop - tone_start)*sqrt(output_cos_integral^2 + output_sin_integral^2)

* measure the power around the mean
meas tran source_mean avg v(e1) from=$&tone_start to=$&tone_stop
meas tran source_rms rms v(e1) from=$&tone_start to=$&tone_stop
meas tran output_mean avg v(rf_out) from=$&tone_start to=$&tone_stop
meas tran output_rms rms v(rf_out) from=$&tone_start to=$&tone_stop
let source_variance = source_rms^2 - source_mean^2
let output_variance = output_rms^2 - output_mean^2

* Print the gain only where the data span the window and the tone carries
* most of the AC power of each waveform. meas clips its window to the data
* without an error, and an empty window would print -INF or a gain of noise.
let window_spanned = vecmin(time) le tone_start and vecmax(time) ge tone_stop - 1p
let tone_found = source_amplitude^2 gt source_variance and output_amplitude^2 gt output_variance
if window_spanned and tone_found
  let gain_db = 20*log10(2*output_amplitude/source_amplitude)
  echo "gain_db = $&gain_db"
else
  echo "Error: v(e1) and v(rf_out) hold no 2.44 GHz tone over 3.2 to 3.5 us"
end
.endc
