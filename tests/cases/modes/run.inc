* Runs of a mode case

* The case sets the tone amplitudes of each window in tone_in_levels and
* tone_out_levels, and may set run_stop, window_stop, coarse_saves or
* repeat_window to spoil the input.
.control
set mode_stop = "$&mode_end"
if $?run_stop
  set mode_stop = $run_stop
end
if $?coarse_saves
  save $coarse_saves
end

* run the whole order
tran 10n $mode_stop 0 50n
set mode_plot = $curplot

* run one window for each tone
set burst_edge = 20n
set burst_window = 100n
set burst_stop = 150n
if $?window_stop
  set burst_stop = $window_stop
end
set burst_plots = ( )
let window = 0
while window lt length(tone_in_levels)
  let level_in = tone_in_levels[window]
  let level_out = tone_out_levels[window]
  alter vtone_in dc = $&level_in
  alter vtone_out dc = $&level_out
  tran 5p $burst_stop 0 5p
  set burst_plots = ( $burst_plots $curplot )
  if $?repeat_window
    set burst_plots = ( $burst_plots $curplot )
    unset repeat_window
  end
  setplot $mode_plot
  let window = window + 1
end
.endc
