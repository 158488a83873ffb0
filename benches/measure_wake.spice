* Replica wake-up, bias-good and well preset

* The bench sets wake_start (iref and en rise), drop_start and drop_end (the
* iref dropout), run_end and max_step, and places the amplifier as xdut with
* Ihold and Vhold holding iref on and en high for the final .op. Besides the
* wake-up of the replica well it prints gain_us, the time from the wake to the
* supply current within 2% of its value at the dropout, which is when the
* stages carry their current and the amplifier its gain.
.control
* A failed .op must stop the run, not fall back on a transient operating point
optran 1 1 1 0 10u 0

* take the final potentials in amplify mode
set startplot = $curplot
op
set finalplot = $curplot
strcmp same_final $finalplot $startplot
set pwq_final = "$&v(xdut.pwq)"
set pw1_final = "$&v(xdut.pw1)"
set pw2_final = "$&v(xdut.pw2)"
strcmp found_pwq "x$pwq_final" "x"
strcmp found_pw1 "x$pw1_final" "x"
strcmp found_pw2 "x$pw2_final" "x"
let final_valid = ($same_final ne 0) & ($found_pwq ne 0) & ($found_pw1 ne 0) & ($found_pw2 ne 0)
set final_ok = 0
if final_valid
  set final_ok = 1
  echo "final pwq $pwq_final pw1 $pw1_final pw2 $pw2_final"
else
  echo "Error: wake needs the final .op and its pwq, pw1 and pw2"
  set pwq_final = 0
  set pw1_final = 0
  set pw2_final = 0
end

* start from sleep
* LTE control at the default trtol lets 0.5 us steps straddle a release, so it
* is tightened instead of cutting the step over the whole run.
alter ihold = 0
alter vhold = 0
option trtol=1
tran 10n $run_end 0 $max_step
set tranplot = $curplot
strcmp same_tran $tranplot $finalplot
let run_valid = ($final_ok ne 0) & ($same_tran ne 0)

* Every meas starts from a value that it cannot return, because a failed meas
* leaves the vector as it was.
let sleep_current = -i(vsupply)
let sleep_from = 0.5 * $wake_start
let sleep_to = $wake_start - 1e-7
let sleep_average = 1e30
meas tran sleep_average avg sleep_current from=$&sleep_from to=$&sleep_to

* find the last entry into the 0.1 V band before the dropout and after it;
* a well that never leaves the band is settled from the start
let band = abs(v(xdut.pwq) - $pwq_final) - 0.1
let wake_out = 1e30
let rewake_out = 1e30
meas tran wake_out max band from=$wake_start to=$drop_start
meas tran rewake_out max band from=$drop_end to=$run_end
let wake_settled = -1
let rewake_settled = -1
if wake_out gt 0
  meas tran wake_settled when band=0 cross=last from=$wake_start to=$drop_start
else
  let wake_settled = $wake_start
end
if rewake_out gt 0
  meas tran rewake_settled when band=0 cross=last from=$drop_end to=$run_end
else
  let rewake_settled = $drop_end
end
let band_drop = 1e30
let band_end = 1e30
meas tran band_drop find band at=$drop_start
meas tran band_end find band at=$run_end

* time the bias-good edges
let bg_rise1 = -1
let bg_fall = -1
let bg_rise2 = -1
meas tran bg_rise1 when v(xdut.xmode.bg)=0.9 rise=1 from=$wake_start
meas tran bg_fall when v(xdut.xmode.bg)=0.9 fall=1 from=$drop_start
meas tran bg_rise2 when v(xdut.xmode.bg)=0.9 rise=1 from=$drop_end

* time to gain: the supply current enters and stays within 2% of its value
* just before the dropout, which comes long after the stages have settled
let supply_held = 1e30
let gain_settled = -1
meas tran supply_held find i(vsupply) at=$drop_start
let supply_band = abs(i(vsupply) - supply_held) - 0.02*abs(supply_held)
meas tran gain_settled when supply_band=0 cross=last from=$wake_start to=$drop_start

* read both wells 100 ns after each release
let release1 = -1
let release2 = -1
meas tran release1 when v(xdut.xcore.preset)=0.9 fall=1 from=$wake_start
meas tran release2 when v(xdut.xcore.preset)=0.9 fall=1 from=$drop_end
let read1 = release1 + 1e-7
let read2 = release2 + 1e-7
let pw1_release1 = 1e30
let pw2_release1 = 1e30
let pw1_release2 = 1e30
let pw2_release2 = 1e30
meas tran pw1_release1 find v(xdut.pw1) at=$&read1
meas tran pw2_release1 find v(xdut.pw2) at=$&read1
meas tran pw1_release2 find v(xdut.pw1) at=$&read2
meas tran pw2_release2 find v(xdut.pw2) at=$&read2

* report each figure only from a complete run
let sleep_valid = run_valid & (sleep_average lt 1e29)
if sleep_valid
  let sleep_ua = 1e6 * sleep_average
  print sleep_ua
else
  echo "Error: sleep_ua needs the transient and the supply current before wake"
end

let wake_valid = run_valid & (wake_settled ge $wake_start) & (band_drop le 0)
if wake_valid
  let wake_us = 1e6 * (wake_settled - $wake_start)
  print wake_us
else
  echo "Error: wake_us needs pwq to enter its 0.1 V band before the dropout and stay there"
end
let rewake_valid = run_valid & (rewake_settled ge $drop_end) & (band_end le 0)
if rewake_valid
  let rewake_us = 1e6 * (rewake_settled - $drop_end)
  print rewake_us
else
  echo "Error: rewake_us needs pwq to enter its 0.1 V band after the dropout and stay there"
end

let gain_valid = run_valid & (supply_held lt 1e29) & (gain_settled gt $wake_start)
if gain_valid
  let gain_us = 1e6 * (gain_settled - $wake_start)
  print gain_us
else
  echo "Error: gain_us needs the supply current to settle between the wake and the dropout"
end

let bg_valid = run_valid & (bg_rise1 gt $wake_start) & (bg_rise1 lt $drop_start) & (bg_fall gt $drop_start) & (bg_fall lt $drop_end) & (bg_rise2 gt $drop_end)
if bg_valid
  let bg_delay1_us = 1e6 * (bg_rise1 - $wake_start)
  let bg_delay2_us = 1e6 * (bg_rise2 - $drop_end)
  let bg_fall_ns = 1e9 * (bg_fall - $drop_start)
  print bg_delay1_us bg_delay2_us bg_fall_ns
else
  echo "Error: bias-good delays need a rise after wake, a fall in the dropout and a rise after it"
end

let release1_valid = (release1 gt $wake_start) & (release1 lt $drop_start) & (pw1_release1 lt 1e29) & (pw2_release1 lt 1e29)
let release2_valid = (release2 gt $drop_end) & (pw1_release2 lt 1e29) & (pw2_release2 lt 1e29)
let preset_valid = run_valid & release1_valid & release2_valid
if preset_valid
  let preset_error1_mv = 1e3 * max(abs(pw1_release1 - $pw1_final), abs(pw2_release1 - $pw2_final))
  let preset_error2_mv = 1e3 * max(abs(pw1_release2 - $pw1_final), abs(pw2_release2 - $pw2_final))
  let preset_error_mv = max(preset_error1_mv, preset_error2_mv)
  print preset_error1_mv preset_error2_mv preset_error_mv
else
  echo "Error: preset_error_mv needs a release after wake, one after the dropout and both wells 100 ns after each"
end
.endc
