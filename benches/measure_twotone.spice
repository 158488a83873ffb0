* Two-tone intercept from a transient

* The bench drives two tones of -35 dBm available each at 2.44 and 2.45 GHz
* and leaves a transient of v(rf_out), into 50 ohm, that covers 200 to 300 ns.
.control
* correlate over 100 ns, a whole number of periods of every tone and product
let w1 = 2*3.141592653589793*2.43e9
let w2 = 2*3.141592653589793*2.44e9
let w3 = 2*3.141592653589793*2.45e9
let w4 = 2*3.141592653589793*2.46e9
let c1 = v(rf_out)*cos(w1*time)
let s1 = v(rf_out)*sin(w1*time)
let c2 = v(rf_out)*cos(w2*time)
let s2 = v(rf_out)*sin(w2*time)
let c3 = v(rf_out)*cos(w3*time)
let s3 = v(rf_out)*sin(w3*time)
let c4 = v(rf_out)*cos(w4*time)
let s4 = v(rf_out)*sin(w4*time)
meas tran ci1 integ c1 from=200n to=300n
meas tran si1 integ s1 from=200n to=300n
meas tran ci2 integ c2 from=200n to=300n
meas tran si2 integ s2 from=200n to=300n
meas tran ci3 integ c3 from=200n to=300n
meas tran si3 integ s3 from=200n to=300n
meas tran ci4 integ c4 from=200n to=300n
meas tran si4 integ s4 from=200n to=300n

* output powers into 50 ohm, in dBm
let im3_low_dbm = 10*log10((2*sqrt(ci1^2+si1^2)/100n)^2/100/1e-3)
let tone_low_dbm = 10*log10((2*sqrt(ci2^2+si2^2)/100n)^2/100/1e-3)
let tone_high_dbm = 10*log10((2*sqrt(ci3^2+si3^2)/100n)^2/100/1e-3)
let im3_high_dbm = 10*log10((2*sqrt(ci4^2+si4^2)/100n)^2/100/1e-3)

* input intercept from -35 dBm per tone, worse side
let iip3_low = -35 + (tone_low_dbm - im3_low_dbm)/2
let iip3_high = -35 + (tone_high_dbm - im3_high_dbm)/2

* Refuse a run that does not cover the window, because integ silently
* shortens it to the data.
let valid = (vecmin(time) le 200n) & (vecmax(time) ge 300n)
if valid
  let iip3_dbm = min(iip3_low, iip3_high)
  let gain_db = tone_low_dbm + 35
  print tone_low_dbm tone_high_dbm im3_low_dbm im3_high_dbm gain_db iip3_dbm
else
  echo "Error: twotone needs v(rf_out) from 200 to 300 ns"
end
.endc
