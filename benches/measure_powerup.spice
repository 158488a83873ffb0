* Stage start after power-up

* The bench runs the power-up from 0 V as the current plot, with the supply
* starting at time zero and v(xdut.enint) and v(xdut.xmode.bg) saved, and sets
* supply_up to the time in seconds at which the supply reaches vdd. The
* stages start when the internal enable rises, so the settling and the first
* release are counted from that edge: it sets settle_start for
* measure_settle.spice and return_time for measure_return.spice. A start
* before the supply is up is not judged, because the wells are then released
* at a supply that is still rising.
.control
let stages_on = -1
let good_on = -1
meas tran stages_on when v(xdut.enint)=0.9 rise=1
meas tran good_on when v(xdut.xmode.bg)=0.9 rise=1

* Both edges must lie inside the run, which needs 20 us after the stages start
* for the settling.
if $?supply_up
  let supply_up_s = $supply_up
else
  let supply_up_s = -1
end
let run_end = time[length(time) - 1]
let stages_valid = (stages_on gt 0) & (stages_on + 20u le run_end) & (supply_up_s ge 0) & (stages_on gt supply_up_s)
if stages_valid
  let stages_us = 1e6 * stages_on
  print stages_us
  set settle_start = "$&stages_on"
  set return_time = "$&stages_on"
else
  echo "Error: stages_us needs supply_up, and the internal enable to rise after it and at least 20 us before the run ends"
  set settle_start = 1
  set return_time = 1
end
if good_on gt 0
  let good_us = 1e6 * good_on
  print good_us
else
  echo "Error: good_us needs bias-good to rise after power-up"
end
.endc
