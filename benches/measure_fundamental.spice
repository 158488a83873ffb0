* Fundamental of a 2.44 GHz tone

* The deck runs a transient to 20 ns, sets the vector tone_output to the
* waveform, and names the figure in the variable tone_name.
.control
* Correlate over the last 24 periods about the mean, because a drain at
* 1.8 V leaves a residue of its DC level in a finite correlation.
let fundamental_stop = 20n
let fundamental_start = fundamental_stop - 24/2.44e9
meas tran fundamental_mean avg tone_output from=$&fundamental_start to=$&fundamental_stop
let fundamental_cos = (tone_output - fundamental_mean)*cos(2*pi*2.44e9*time)
let fundamental_sin = (tone_output - fundamental_mean)*sin(2*pi*2.44e9*time)
meas tran fundamental_cos_integral integ fundamental_cos from=$&fundamental_start to=$&fundamental_stop
meas tran fundamental_sin_integral integ fundamental_sin from=$&fundamental_start to=$&fundamental_stop
let fundamental = 2/(fundamental_stop - fundamental_start)*sqrt(fundamental_cos_integral^2 + fundamental_sin_integral^2)

* Refuse a run that does not span the window, because integ silently
* shortens it to the data.
let window_spanned = vecmin(time) le fundamental_start and vecmax(time) ge fundamental_stop - 1p
if window_spanned
  echo "$tone_name = $&fundamental"
else
  echo "Error: $tone_name needs a transient over the last 24 periods before 20 ns"
end
.endc
