* Tones and third-order products of a two-tone transient

* The deck drives two equal tones at 2.44 and 2.45 GHz, runs a transient that
* covers 200 to 300 ns, and sets the vector tone_output to the waveform.
.control
* Correlate over 100 ns about the mean, a whole number of periods of every
* tone and product, because a drain at 1.8 V leaves a residue of its DC
* level in a finite correlation.
meas tran products_mean avg tone_output from=200n to=300n
let products_ac = tone_output - products_mean
let products_w1 = 2*pi*2.43e9
let products_w2 = 2*pi*2.44e9
let products_w3 = 2*pi*2.45e9
let products_w4 = 2*pi*2.46e9
let products_c1 = products_ac*cos(products_w1*time)
let products_s1 = products_ac*sin(products_w1*time)
let products_c2 = products_ac*cos(products_w2*time)
let products_s2 = products_ac*sin(products_w2*time)
let products_c3 = products_ac*cos(products_w3*time)
let products_s3 = products_ac*sin(products_w3*time)
let products_c4 = products_ac*cos(products_w4*time)
let products_s4 = products_ac*sin(products_w4*time)
meas tran products_ci1 integ products_c1 from=200n to=300n
meas tran products_si1 integ products_s1 from=200n to=300n
meas tran products_ci2 integ products_c2 from=200n to=300n
meas tran products_si2 integ products_s2 from=200n to=300n
meas tran products_ci3 integ products_c3 from=200n to=300n
meas tran products_si3 integ products_s3 from=200n to=300n
meas tran products_ci4 integ products_c4 from=200n to=300n
meas tran products_si4 integ products_s4 from=200n to=300n

* peak amplitudes
let product_low = 2*sqrt(products_ci1^2 + products_si1^2)/100n
let tone_low = 2*sqrt(products_ci2^2 + products_si2^2)/100n
let tone_high = 2*sqrt(products_ci3^2 + products_si3^2)/100n
let product_high = 2*sqrt(products_ci4^2 + products_si4^2)/100n

* Refuse a run that does not cover the window, because integ silently
* shortens it to the data.
let products_valid = (vecmin(time) le 200n) & (vecmax(time) ge 300n)
if products_valid
  print product_low tone_low tone_high product_high
else
  echo "Error: the products need a transient from 200 to 300 ns"
end
.endc
