* Mode, burst and settling after every edge

* The bench runs the whole order as the plot named mode_plot, with the edge
* times in the vector mode_edges and its end in mode_end, and each edge again
* as one plot of the list burst_plots, with the edge at burst_edge. Each state
* is read 100 ns before the next edge or the end. Mode codes are 1 amplify,
* 2 bypass, 3 standby, 4 sleep and 0 for none of them.

* high-pass both ports
.include burst_filter.spice

.control
* check the order against its run
* A missing vector makes a let fail and leaves its check at zero.
set modes_ok = 0
if $?mode_plot
  setplot $mode_plot
  let modes_valid = 0
  let modes_valid = (length(mode_edges) ge 1) & (length(mode_end) eq 1)
  if modes_valid
    let state_count = length(mode_edges) + 1
    let read_times = vector(state_count)
    let state = 0
    while state lt state_count - 1
      let read_times[state] = mode_edges[state] - 100n
      let state = state + 1
    end
    let read_times[state_count - 1] = mode_end - 100n
    let modes_valid = (read_times[0] gt vecmin(time)) & (read_times[state_count - 1] le vecmax(time))
    let state = 1
    while state lt state_count
      let modes_valid = modes_valid & (read_times[state] gt mode_edges[state - 1])
      let state = state + 1
    end
  end
  let stage1_current = 0
  let stage2_current = 0
  let supply_current = 0
  let modes_signals = 0
  let stage1_current = i(l.xdut.xpassives.xld1.l1)
  let stage2_current = i(l.xdut.xpassives.xld2.l1)
  let supply_current = -i(vsupply)
  let modes_signals = (length(v(en)) gt 1) & (length(v(bypass)) gt 1) & (length(i(viref)) gt 1) & (length(v(vdd)) gt 1) & (length(v(xdut.xmode.sw)) gt 1) & (length(v(xdut.enint)) gt 1) & (length(stage1_current) gt 1) & (length(stage2_current) gt 1) & (length(supply_current) gt 1)
  if modes_valid & modes_signals
    set modes_ok = 1
  end
end

* read every state
* Every find is preset to a value that it cannot return, because a failed
* meas keeps the old value. Each meas in a loop prints to /dev/null, because
* a name printed twice reads as a range, and a failed one still reports.
set modes_read = 0
if $modes_ok
  let reached = vector(state_count)
  let selected = vector(state_count)
  let readings_found = 1
  let state = 0
  while state lt state_count
    let read_time = read_times[state]
    let read_stage1 = 1e30
    let read_stage2 = 1e30
    let read_supply = 1e30
    let read_switch = 1e30
    let read_vdd = 1e30
    let read_en = 1e30
    let read_bypass = 1e30
    let read_iref = 1e30
    meas tran read_stage1 find stage1_current at=$&read_time > /dev/null
    meas tran read_stage2 find stage2_current at=$&read_time > /dev/null
    meas tran read_supply find supply_current at=$&read_time > /dev/null
    meas tran read_switch find v(xdut.xmode.sw) at=$&read_time > /dev/null
    meas tran read_vdd find v(vdd) at=$&read_time > /dev/null
    meas tran read_en find v(en) at=$&read_time > /dev/null
    meas tran read_bypass find v(bypass) at=$&read_time > /dev/null
    meas tran read_iref find i(viref) at=$&read_time > /dev/null
    let readings_found = readings_found & (read_stage1 lt 1e29) & (read_stage2 lt 1e29) & (read_supply lt 1e29) & (read_switch lt 1e29) & (read_vdd lt 1e29) & (read_en lt 1e29) & (read_bypass lt 1e29) & (read_iref lt 1e29)

    * classify the circuit
    let half = 0.5*read_vdd
    let switch_open = read_switch lt half
    let stages_off = (abs(read_stage1) lt 0.1m) & (abs(read_stage2) lt 0.1m)
    let is_amplify = (read_stage1 gt 1m) & switch_open
    let is_bypass = stages_off & (read_switch gt half)
    let is_standby = stages_off & switch_open & (read_supply gt 0.1m) & (read_supply lt 1m)
    let is_sleep = stages_off & switch_open & (abs(read_supply) lt 1u)
    let reached[state] = is_amplify + 2*is_bypass + 3*is_standby + 4*is_sleep

    * decode the pins
    let iref_on = read_iref gt 25u
    let en_high = read_en gt half
    let bypass_high = read_bypass gt half
    let selected[state] = 4*(1 - iref_on) + iref_on*(3*(1 - en_high) + en_high*(2*bypass_high + (1 - bypass_high)))
    let state = state + 1
  end
  if readings_found
    set modes_read = 1
  end
end

* report the modes
if $modes_read
  let mode_errors = 0
  let state = 0
  while state lt state_count
    let mode_errors = mode_errors + (reached[state] ne selected[state])
    let state = state + 1
  end
  let start_mode = reached[0]
  echo "start_mode = $&start_mode"
  set suffix = "_mode"
  let state = 1
  while state lt state_count
    let state_mode = reached[state]
    echo "edge$&state$suffix = $&state_mode"
    let state = state + 1
  end
  echo "mode_errors = $&mode_errors"
else
  echo "Error: the modes need mode_plot with mode_edges, mode_end, a run from before the first edge to the end, the pins, the stage and supply currents and the switch gate"
end

* time the bias settling after each entry into amplify
* Where iref rose last, the stages start when bias-good rises, so the settling
* is counted from the internal enable and its delay after the edge is printed
* too. The bands are those of measure_settle.spice, 2% of each current 20 us
* after the start.
set settle_ok = 0
if $modes_read
  set settle_ok = 1
  let settle_values = vector(state_count)*0 - 1
  let enable_values = vector(state_count)*0 - 1
  let settle_worst = -1
  let amplify_entries = 0
  let enable_margin = v(xdut.enint) - 0.5*v(vdd)
  let state = 1
  while state lt state_count
    let entry = (selected[state] eq 1) & (selected[state - 1] ne 1)
    if entry & (reached[state] ne 1)
      let edge_number = state
      echo "Note: edge $&edge_number selects amplify and does not reach it, so it has no settling"
    end
    if entry & (reached[state] eq 1)
      let amplify_entries = amplify_entries + 1
      let edge_time = mode_edges[state - 1]
      let read_time = read_times[state]

      * find the internal enable
      let enable_peak = -1e30
      let enable_start = 1e30
      let enable_time = -1
      meas tran enable_peak max enable_margin from=$&edge_time to=$&read_time > /dev/null
      meas tran enable_start find enable_margin at=$&edge_time > /dev/null
      if (enable_peak gt 0) & (enable_start lt 0)
        meas tran enable_time when enable_margin=0 rise=1 from=$&edge_time to=$&read_time > /dev/null
      end
      let final_time = enable_time + 20u
      let entry_valid = (enable_time ge edge_time) & (final_time le read_time)

      * read each current 20 us after the start
      let stage1_final = 1e30
      let stage2_final = 1e30
      let supply_final = 1e30
      if entry_valid
        meas tran stage1_final find stage1_current at=$&final_time > /dev/null
        meas tran stage2_final find stage2_current at=$&final_time > /dev/null
        meas tran supply_final find supply_current at=$&final_time > /dev/null
      end
      let entry_valid = entry_valid & (stage1_final lt 1e29) & (stage2_final lt 1e29) & (supply_final lt 1e29)

      * cross out of each band for the last time
      * A current that never leaves its band is settled at the start.
      let settled = vector(3)*0 - 1
      if entry_valid
        let stage1_outside = abs(stage1_current - stage1_final) - 0.02*abs(stage1_final)
        let stage2_outside = abs(stage2_current - stage2_final) - 0.02*abs(stage2_final)
        let supply_outside = abs(supply_current - supply_final) - 0.02*abs(supply_final)
        let stage1_peak = 1e30
        let stage2_peak = 1e30
        let supply_peak = 1e30
        meas tran stage1_peak max stage1_outside from=$&enable_time to=$&final_time > /dev/null
        meas tran stage2_peak max stage2_outside from=$&enable_time to=$&final_time > /dev/null
        meas tran supply_peak max supply_outside from=$&enable_time to=$&final_time > /dev/null
        let stage1_settled = -1
        let stage2_settled = -1
        let supply_settled = -1
        if stage1_peak gt 0
          meas tran stage1_settled when stage1_outside=0 cross=last from=$&enable_time to=$&final_time > /dev/null
        else
          let stage1_settled = enable_time
        end
        if stage2_peak gt 0
          meas tran stage2_settled when stage2_outside=0 cross=last from=$&enable_time to=$&final_time > /dev/null
        else
          let stage2_settled = enable_time
        end
        if supply_peak gt 0
          meas tran supply_settled when supply_outside=0 cross=last from=$&enable_time to=$&final_time > /dev/null
        else
          let supply_settled = enable_time
        end
        let settled[0] = stage1_settled
        let settled[1] = stage2_settled
        let settled[2] = supply_settled
        let entry_valid = (stage1_peak lt 1e29) & (stage2_peak lt 1e29) & (supply_peak lt 1e29) & (vecmin(settled) ge enable_time)
      end

      if entry_valid
        let settle_values[state] = 1e6*(vecmax(settled) - enable_time)
        let enable_values[state] = 1e6*(enable_time - edge_time)
        let settle_worst = max(settle_worst, settle_values[state])
      else
        set settle_ok = 0
      end
    end
    let state = state + 1
  end
end

* report the settling
if $settle_ok
  echo "amplify_entries = $&amplify_entries"
  set settle_suffix = "_settle_us"
  set enable_suffix = "_enable_us"
  let state = 1
  while state lt state_count
    if settle_values[state] ge 0
      let settle_us = settle_values[state]
      let enable_us = enable_values[state]
      echo "edge$&state$settle_suffix = $&settle_us"
      echo "edge$&state$enable_suffix = $&enable_us"
    end
    let state = state + 1
  end
  if amplify_entries gt 0
    echo "settle_us = $&settle_worst"
  end
else
  echo "Error: the settling needs the internal enable v(xdut.enint) to rise after each entry into amplify and 20 us of run after it before the next edge"
end

* take the peak of each port after each edge
set burst_ok = 0
set burst_values = ( )
if $?burst_plots & $?burst_edge & $modes_ok
  set burst_ok = 1
  if $?burst_window
    set burst_span = $burst_window
  else
    set burst_span = 100n
  end
  let burst_count = length(mode_edges)
  if $#burst_plots ne burst_count
    set burst_ok = 0
  end
  set burst_worst = -1e30
  set burst_seen = ( $mode_plot )
  let burst_number = 0
  foreach burst_plot $burst_plots

    * A failed run leaves the last plot in place, so each one must be new
    foreach seen $burst_seen
      strcmp burst_repeat $burst_plot $seen
      if $burst_repeat eq 0
        set burst_ok = 0
      end
    end
    set burst_seen = ( $burst_seen $burst_plot )
    if $burst_ok
      let burst_number = burst_number + 1
      setplot $burst_plot
      let burst_end = $burst_edge + $burst_span
      let burst_valid = 0
      let burst_valid = (length(v(burst_in)) gt 1) & (length(v(burst_out)) gt 1) & ($burst_edge gt vecmin(time)) & (burst_end le vecmax(time))
      let burst_in_peak = -1
      let burst_out_peak = -1
      if burst_valid
        let burst_in_magnitude = abs(v(burst_in))
        let burst_out_magnitude = abs(v(burst_out))
        meas tran burst_in_peak max burst_in_magnitude from=$burst_edge to=$&burst_end > /dev/null
        meas tran burst_out_peak max burst_out_magnitude from=$burst_edge to=$&burst_end > /dev/null
      end

      * Floor each peak at 1 nV, because an ideal quiet port reads exactly
      * zero and its power would be -inf.
      if (burst_in_peak ge 0) & (burst_out_peak ge 0)
        let burst_peak = max(max(burst_in_peak, burst_out_peak), 1e-9)
        let burst_dbm = 10*log10(burst_peak^2/100/1e-3)
        let burst_worst = max($burst_worst, burst_dbm)
        set burst_worst = "$&burst_worst"
        set burst_values = ( $burst_values "$&burst_dbm" )
      else
        set burst_ok = 0
      end
      setplot $mode_plot
    end
  end
end

* report the bursts
if $burst_ok
  set burst_suffix = "_burst_dbm"
  let burst_number = 1
  foreach burst_value $burst_values
    echo "edge$&burst_number$burst_suffix = $burst_value"
    let burst_number = burst_number + 1
  end
  echo "burst_dbm = $burst_worst"
else
  echo "Error: the bursts need one new plot in burst_plots for each edge, burst_edge, and v(burst_in) and v(burst_out) from each edge to the end of its window"
end
.endc
