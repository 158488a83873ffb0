ZINWA mode edge orders

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

.param order=1

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* enable, bypass and reference sink, shaped by the control block
Ven enpin 0 pwl(0 0 1 0)
Ren enpin en 1k
Vbypass bypin 0 pwl(0 0 1 0)
Rbypass bypin bypass 1k
Viref iref irefsink 0
Iref irefsink 0 pwl(0 0 1 0)

* ports terminated, no tone
R1 rf_in 0 50
R2 rf_out 0 50

Xdut rf_in rf_out en bypass iref vdd 0 0 0 zinwa_lna

* order for the control block
Vorder order_probe 0 {order}

.control
set num_threads=1
optran 1 1 1 0 10u 0

* Run at gmin=1e-14, as the sleep bench does, because the stacked nodes of the
* mirror and the decode float in sleep and the sleep .op fails below it at the
* cold corners.
option gmin=1e-14

* read the order and the supply
let order = floor(@vorder[dc] + 0.5)
let supply = @vsupply[dc]

* list the edges of each order
* Each digit is one edge, 1 for en, 2 for bypass and 3 for iref, and every
* edge toggles its pin. Orders 1 to 6 rise from sleep to bypass and then lower
* bypass into amplify, orders 7 to 12 fall from bypass to sleep, and orders 13
* and 14 rise from sleep into amplify with bypass low.
compose order_codes values 1232 1322 2132 2312 3122 3212 123 132 213 231 312 321 13 31
if (order lt 1) | (order gt length(order_codes)) | (abs(order - @vorder[dc]) gt 1e-6)
  echo "Error: order must be a whole number from 1 to 14"
  quit
end
let code = order_codes[order - 1]
let edge_count = floor(log10(code)) + 1
let edge_pins = vector(edge_count)
let k = edge_count - 1
while k ge 0
  let edge_pins[k] = code - 10*floor(code/10)
  let code = floor(code/10)
  let k = k - 1
end
let start_level = 0
if (order ge 7) & (order le 12)
  let start_level = 1
end

* time every edge
* After iref rises, bias-good needs up to about 155 us and the stages 20 us
* more to settle, so that edge waits 200 us and every other one 30 us.
let mode_edges = vector(edge_count)
let edge_levels = vector(edge_count)
let levels = vector(3)*0 + start_level
let edge_time = 10u
let k = 0
while k lt edge_count
  let pin = edge_pins[k] - 1
  let levels[pin] = 1 - levels[pin]
  let mode_edges[k] = edge_time
  let edge_levels[k] = levels[pin]
  if (pin eq 2) & (levels[pin] eq 1)
    let edge_time = edge_time + 200u
  else
    let edge_time = edge_time + 30u
  end
  let k = k + 1
end
let mode_end = edge_time

* shape each pin from its edges
* The pin scale is vdd for en and bypass and 50 uA for iref, whose ramps are
* 100 ns against 1 ns.
let pin_scale = vector(3)*0 + supply
let pin_scale[2] = 50u
let pin_ramp = vector(3)*0 + 1n
let pin_ramp[2] = 100n
let pin = 0
while pin lt 3
  let level = start_level*pin_scale[pin]
  set points = ( 0 "$&level" )
  let k = 0
  while k lt edge_count
    if edge_pins[k] eq pin + 1
      let ramp_start = mode_edges[k]
      let ramp_end = mode_edges[k] + pin_ramp[pin]
      let new_level = edge_levels[k]*pin_scale[pin]
      set points = ( $points "$&ramp_start" "$&level" "$&ramp_end" "$&new_level" )
      let level = new_level
    end
    let k = k + 1
  end
  if pin eq 0
    alter @ven[pwl] = [ $points ]
  end
  if pin eq 1
    alter @vbypass[pwl] = [ $points ]
  end
  if pin eq 2
    alter @iref[pwl] = [ $points ]
  end
  let pin = pin + 1
end

* run the whole order with a coarse step
save i(l.xdut.xpassives.xld1.l1) i(l.xdut.xpassives.xld2.l1) i(vsupply) i(viref) v(en) v(bypass) v(vdd) v(xdut.xmode.sw) v(xdut.enint) v(xdut.xmode.bg)
tran 10n $&mode_end 0 20n
set mode_plot = $curplot

* run each edge again with a fine step
* A 10 ps step over the whole order is too slow, so each edge gets a run of
* its own from the .op of the pins before it, with the edge at burst_edge.
* The loop vectors live in the plot of the whole order, so it is made current
* again after each run.
set burst_edge = 20n
set burst_window = 100n
let burst_stop = $burst_edge + $burst_window
let levels = vector(3)*0 + start_level
set burst_plots = ( )
let k = 0
while k lt edge_count
  let pin = edge_pins[k] - 1
  let before = levels*pin_scale
  let levels[pin] = 1 - levels[pin]
  let after = levels*pin_scale
  let en_before = before[0]
  let en_after = after[0]
  let bypass_before = before[1]
  let bypass_after = after[1]
  let iref_before = before[2]
  let iref_after = after[2]
  let ramp_end = $burst_edge + pin_ramp[pin]
  alter @ven[pwl] = [ 0 $&en_before $burst_edge $&en_before $&ramp_end $&en_after ]
  alter @vbypass[pwl] = [ 0 $&bypass_before $burst_edge $&bypass_before $&ramp_end $&bypass_after ]
  alter @iref[pwl] = [ 0 $&iref_before $burst_edge $&iref_before $&ramp_end $&iref_after ]
  save v(burst_in) v(burst_out)
  tran 10p $&burst_stop 0 20p
  set burst_plots = ( $burst_plots $curplot )
  setplot $mode_plot
  let k = k + 1
end
.endc

.include measure_modes.spice
.end
