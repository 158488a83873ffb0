* Input 1 dB compression point from a single-tone power sweep

* The deck drives a source vcomp, in series with 50 ohm, as sin(0 0 2.44e9 0),
* loads rf_out with 50 ohm, and sets the variable compression_levels to the
* available input powers of the sweep in dBm, rising, the first of them small
* enough to give the small-signal gain. Each level runs a transient to 100 ns
* and takes the tone at rf_out over 75 to 100 ns, 61 periods of 2.44 GHz. It
* prints the level and the gain of each step (compression_level_N and
* compression_gain_N), the small-signal gain and p1db_dbm, the available
* input power at which the gain is 1 dB under the small-signal gain, by linear
* interpolation between the two steps around it.
.control
set compression_step = 0
set compression_found = 0
foreach compression_level $compression_levels
  let compression_amplitude = sqrt(0.4)*10^($compression_level/20)
  set compression_drive = "$&compression_amplitude"
  alter @vcomp[sin] = [ 0 $compression_drive 2.44e9 0 ]
  save v(rf_out)
  tran 2p 100n 70n 2p
  if (vecmin(time) gt 75n) | (vecmax(time) lt 100n)
    echo "Error: compression needs v(rf_out) from 75 to 100 ns at $compression_level dBm"
    quit
  end
  * Put the run on a uniform 2 ps grid from 70 ns, so that the window is
  * samples 2500 to 15000, and correlate there without meas, which would
  * print a figure for every step.
  linearize v(rf_out)
  if length(time) lt 15001
    echo "Error: compression finds too few samples at $compression_level dBm"
    quit
  end
  let compression_window = v(rf_out)[2500,15000]
  let compression_time = time[2500,15000]
  let compression_ac = compression_window - mean(compression_window)
  let compression_c = mean(compression_ac*cos(2*pi*2.44e9*compression_time))
  let compression_s = mean(compression_ac*sin(2*pi*2.44e9*compression_time))
  let compression_tone = 2*sqrt(compression_c^2 + compression_s^2)
  if compression_tone le 0
    echo "Error: compression finds no tone at rf_out at $compression_level dBm"
    quit
  end
  let compression_gain = 10*log10(compression_tone^2/100/1e-3) - $compression_level

  let compression_next = $compression_step + 1
  set compression_step = "$&compression_next"
  let compression_level_$compression_step = $compression_level
  let compression_gain_$compression_step = compression_gain
  print compression_level_$compression_step compression_gain_$compression_step

  if $compression_step eq 1
    set compression_small = "$&compression_gain"
  else
    if $compression_level le $compression_previous
      echo "Error: compression levels must rise ($compression_previous then $compression_level dBm)"
      quit
    end
  end
  let compression_drop = $compression_small - compression_gain
  * the first level sets the small-signal gain, so its drop is zero
  if ($compression_found eq 0) & (compression_drop ge 1)
    let p1db_dbm = $compression_previous + (1 - $compression_previous_drop)*($compression_level - $compression_previous)/(compression_drop - $compression_previous_drop)
    set compression_p1db = "$&p1db_dbm"
    set compression_found = 1
  end
  set compression_previous = $compression_level
  set compression_previous_drop = "$&compression_drop"
end

if $compression_step lt 2
  echo "Error: compression needs at least two levels"
  quit
end
if $compression_found eq 0
  echo "Error: the gain does not fall by 1 dB up to $compression_previous dBm"
  quit
end
let small_signal_gain_db = $compression_small
let p1db_dbm = $compression_p1db
print small_signal_gain_db p1db_dbm
.endc
