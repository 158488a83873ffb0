* Gain of one tone, supply current and device voltage peaks over a window

* The deck runs a transient, then sets single_level (the available input
* power in dBm), single_start and single_stop (the window, a whole number of
* periods of 2.44 GHz), the vectors single_out (the voltage across the 50 ohm
* load) and single_supply (the supply current in mA), and the variable
* single_voltages, the names of vectors that each hold one difference of two
* device terminal voltages. It prints single_gain_db, from the available input
* power to the power of the 2.44 GHz tone in the load over the window,
* single_supply_ma, the mean supply current there, peak_NAME, the largest
* magnitude of each named vector there, and single_peak_v, the largest of
* those.
.control
let single_frequency = 2.44e9
let single_cos = single_out*cos(2*pi*single_frequency*time)
let single_sin = single_out*sin(2*pi*single_frequency*time)
meas tran single_cos_integral integ single_cos from=$&single_start to=$&single_stop > /dev/null
meas tran single_sin_integral integ single_sin from=$&single_start to=$&single_stop > /dev/null
meas tran single_mean avg single_out from=$&single_start to=$&single_stop > /dev/null
meas tran single_rms rms single_out from=$&single_start to=$&single_stop > /dev/null
let single_amplitude = 2/(single_stop - single_start)*sqrt(single_cos_integral^2 + single_sin_integral^2)
let single_variance = single_rms^2 - single_mean^2

* meas clips its window to the data without an error, so check the span, and
* check that the tone is above a microvolt and carries most of the AC power in
* the load, so that a run with no drive or a broken load prints no gain of
* noise.
let single_spanned = vecmin(time) le single_start and vecmax(time) ge single_stop - 1p
let single_found = single_amplitude gt 1e-6 and single_amplitude^2/2 gt 0.5*single_variance
if single_spanned and single_found
  let single_gain_db = 10*log10(single_amplitude^2/2/50/1e-3) - single_level
  print single_gain_db
else
  echo "Error: single_out holds no 2.44 GHz tone over the window $&single_start to $&single_stop s"
  quit
end

meas tran single_supply_ma avg single_supply from=$&single_start to=$&single_stop > /dev/null
print single_supply_ma

let single_count = 0
let single_peak_v = 0
* A name that holds no vector leaves the magnitude at -1, where ngspice
* would otherwise go on with the previous device's.
foreach single_name $single_voltages
  let single_magnitude = -1 + 0*time
  let single_magnitude = abs($single_name)
  meas tran peak_$single_name max single_magnitude from=$&single_start to=$&single_stop > /dev/null
  if peak_$single_name lt 0
    echo "Error: single_voltages names $single_name, which holds no vector"
    quit
  end
  print peak_$single_name
  if peak_$single_name gt single_peak_v
    let single_peak_v = peak_$single_name
  end
  let single_count = single_count + 1
end
if single_count lt 1
  echo "Error: single_voltages names no device voltage"
  quit
end
print single_peak_v
.endc
