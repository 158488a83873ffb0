* RF bursts at the mode edges

* The bench sets the scalar vectors burst_rise and burst_fall to its edge times
* and saves v(burst_in) and v(burst_out) from a transient that covers each edge.
* Each window is 100 ns, or burst_window in seconds where the bench sets it.

* high-pass both ports
.include burst_filter.spice

.control
* check the edges against the run
* A missing vector makes the let below fail and leaves the check at zero.
let burst_valid = 0
if $?burst_window
  let burst_span = $burst_window
else
  let burst_span = 100n
end
let burst_rise_end = burst_rise + burst_span
let burst_fall_end = burst_fall + burst_span
let burst_valid = (length(burst_rise) eq 1) & (length(burst_fall) eq 1) & (burst_rise gt vecmin(time)) & (burst_fall gt vecmin(time)) & (burst_rise_end le vecmax(time)) & (burst_fall_end le vecmax(time))

* Preset every peak to -1, because a failed meas keeps the old value or
* leaves the vector undefined.
let burst_in_rise = -1
let burst_out_rise = -1
let burst_in_fall = -1
let burst_out_fall = -1
let burst_measured = 0

* take the peak of each port in each window
if burst_valid
  let burst_in_magnitude = abs(v(burst_in))
  let burst_out_magnitude = abs(v(burst_out))
  meas tran burst_in_rise max burst_in_magnitude from=$&burst_rise to=$&burst_rise_end
  meas tran burst_out_rise max burst_out_magnitude from=$&burst_rise to=$&burst_rise_end
  meas tran burst_in_fall max burst_in_magnitude from=$&burst_fall to=$&burst_fall_end
  meas tran burst_out_fall max burst_out_magnitude from=$&burst_fall to=$&burst_fall_end
  let burst_measured = (burst_in_rise ge 0) & (burst_out_rise ge 0) & (burst_in_fall ge 0) & (burst_out_fall ge 0)
end

* Floor each peak at 1 nV, because an ideal quiet port reads exactly zero
* and its power would be -inf.
if burst_measured
  let burst_rise_peak = max(max(burst_in_rise, burst_out_rise), 1e-9)
  let burst_fall_peak = max(max(burst_in_fall, burst_out_fall), 1e-9)
  let burst_rise_dbm = 10*log10(burst_rise_peak^2/100/1e-3)
  let burst_fall_dbm = 10*log10(burst_fall_peak^2/100/1e-3)
  let burst_dbm = max(burst_rise_dbm, burst_fall_dbm)
  echo "burst_rise_dbm = $&burst_rise_dbm"
  echo "burst_fall_dbm = $&burst_fall_dbm"
  echo "burst_dbm = $&burst_dbm"
else
  echo "Error: the bursts need burst_rise, burst_fall, and v(burst_in) and v(burst_out) from each edge to the end of its window"
end
.endc
