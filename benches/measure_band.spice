* In-band S-parameters and stability factor from two port runs

* The bench runs two AC sweeps over 2.3 to 2.6 GHz and names their plots in
* forward_band (V1 at ac 1, V2 at ac 0) and reverse_band (the other way
* round). Each port is a source (V1 at e1, V2 at e2) behind 50 ohm.
.control
setplot $reverse_band

* check the sweeps and the drive
let hertz = real(frequency)
let forward_hertz = real({$forward_band}.frequency)
let same_sweep = (length(forward_hertz) eq length(hertz)) & (vecmax(abs(forward_hertz - hertz)) le 1e-9*vecmax(hertz))
let full_band = (vecmin(hertz) le 2.3e9*(1 + 1e-9)) & (vecmax(hertz) ge 2.6e9*(1 - 1e-9))
let forward_drive = (vecmax(mag({$forward_band}.v(e1) - 1)) lt 1e-9) & (vecmax(mag({$forward_band}.v(e2))) lt 1e-9)
let reverse_drive = (vecmax(mag(v(e1))) lt 1e-9) & (vecmax(mag(v(e2) - 1)) lt 1e-9)

* form the S-parameters and K
let s11 = 2*{$forward_band}.v(rf_in) - 1
let s21 = 2*{$forward_band}.v(rf_out)
let s12 = 2*v(rf_in)
let s22 = 2*v(rf_out) - 1
let delta = s11*s22 - s12*s21
let k = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2)/(2*mag(s12*s21))

* take S11, S21 and S22 over 2.40 to 2.48 GHz only
let inband = (hertz ge 2.40e9*(1 - 1e-9)) & (hertz le 2.48e9*(1 + 1e-9))
let outside = 1 - inband
let valid = same_sweep & full_band & forward_drive & reverse_drive & (mean(inband)*length(inband) ge 2)
if valid
  let k_min_band = vecmin(k)
  let s11_max_db = vecmax(db(s11)*inband - 1000*outside)
  let s21_min_db = vecmin(db(s21)*inband + 1000*outside)
  let s22_max_db = vecmax(db(s22)*inband - 1000*outside)
  print k_min_band s11_max_db s21_min_db s22_max_db
else
  echo "Error: the band figures need both port runs over 2.3 to 2.6 GHz"
end
.endc
