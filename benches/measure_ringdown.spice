* Supply ring-down after a current kick

* The kick starts at 10 ns and ends at 11.2 ns. The early window is the 5 ns
* after it ends and the late window is 40 to 50 ns after it starts. The
* ringing node is vdd unless the bench names another in ringdown_node.
.control
if $?ringdown_node
else
  set ringdown_node = vdd
end
meas tran level_before find v($ringdown_node) at=10n
let deviation = abs(v($ringdown_node) - level_before)
meas tran early_peak max deviation from=11.2n to=16.2n
meas tran late_peak max deviation from=50n to=60n

* Refuse a run that stops before the late window (ngspice reads 0 there), a
* supply that does not move after the kick, and a measure that found nothing.
let valid = (vecmax(time) ge 60n) & (early_peak gt 1e-9*abs(level_before)) & (late_peak ge 0)
if valid
  let decay_ratio = late_peak/early_peak
  print decay_ratio
else
  echo "Error: kick needs a ring of v($ringdown_node) and a run to 60 ns"
end
.endc
