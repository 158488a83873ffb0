* Worst S11 across a component tolerance

* The bench runs port 1 over 2.3 to 2.6 GHz three times, with the part at
* its nominal value (plot forward_band), at its low end (short_bond) and at
* its high end (long_bond). V1 drives e1 behind 50 ohm to rf_in, and V2 at
* e2 is quiet. A bench that runs the tolerance more than once sets
* tolerance_prefix, which heads the names that it prints.
.control
if $?tolerance_prefix
else
  set tolerance_prefix = ""
end

* refuse a run that is not named, or named twice
let named = 0
if $?forward_band
  if $?short_bond
    if $?long_bond
      strcmp first_pair $forward_band $short_bond
      strcmp second_pair $short_bond $long_bond
      strcmp third_pair $forward_band $long_bond
      if ($first_pair ne 0) & ($second_pair ne 0) & ($third_pair ne 0)
        let named = 1
      end
    end
  end
end
if named
  setplot $long_bond
end

* check the sweeps and the drive
let hertz = real(frequency)
let short_hertz = real({$short_bond}.frequency)
let nominal_hertz = real({$forward_band}.frequency)
let same_sweep = (length(short_hertz) eq length(hertz)) & (length(nominal_hertz) eq length(hertz))
if same_sweep
  let same_sweep = (vecmax(abs(short_hertz - hertz)) le 1e-9*vecmax(hertz)) & (vecmax(abs(nominal_hertz - hertz)) le 1e-9*vecmax(hertz))
end
let drive = (vecmax(mag(v(e1) - 1)) lt 1e-9) & (vecmax(mag({$short_bond}.v(e1) - 1)) lt 1e-9) & (vecmax(mag({$forward_band}.v(e1) - 1)) lt 1e-9)
let quiet = (vecmax(mag(v(e2))) lt 1e-9) & (vecmax(mag({$short_bond}.v(e2))) lt 1e-9) & (vecmax(mag({$forward_band}.v(e2))) lt 1e-9)

* take the worst of the three at each frequency
let long_s11 = db(2*v(rf_in) - 1)
let short_s11 = db(2*{$short_bond}.v(rf_in) - 1)
let nominal_s11 = db(2*{$forward_band}.v(rf_in) - 1)
let pair = (long_s11 + short_s11 + abs(long_s11 - short_s11))/2
let worst = (pair + nominal_s11 + abs(pair - nominal_s11))/2

* report over 2.40 to 2.48 GHz
let inband = (hertz ge 2.40e9*(1 - 1e-9)) & (hertz le 2.48e9*(1 + 1e-9))
let outside = 1 - inband
let valid = named & same_sweep & drive & quiet & (mean(inband)*length(inband) ge 2)
if valid
  let {$tolerance_prefix}s11_short_db = vecmax(short_s11*inband - 1000*outside)
  let {$tolerance_prefix}s11_long_db = vecmax(long_s11*inband - 1000*outside)
  let {$tolerance_prefix}s11_bond_max_db = vecmax(worst*inband - 1000*outside)
  print {$tolerance_prefix}s11_short_db {$tolerance_prefix}s11_long_db {$tolerance_prefix}s11_bond_max_db
else
  echo "Error: the tolerance needs three port 1 runs on one sweep over the band"
end
.endc
