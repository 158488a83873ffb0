* Edwards-Sinsky stability factors

* The bench runs two AC sweeps from 10 MHz to 20 GHz and names their plots in
* forward (V1 at ac 1, V2 at ac 0) and reverse (the other way round). Each port
* is a source (V1 at e1, V2 at e2) behind 50 ohm to rf_in or rf_out. A bench
* with two amplifiers sets mu_prefix and the names of mu_in, mu_out, mu_e1,
* mu_e2, mu_v1 and mu_v2 for each before it includes this file.
.control
if $?mu_prefix
else
  set mu_prefix = ""
  set mu_in = rf_in
  set mu_out = rf_out
  set mu_e1 = e1
  set mu_e2 = e2
  set mu_v1 = v1
  set mu_v2 = v2
end
setplot $reverse

* check the sweeps and the drive
let hertz = real(frequency)
let forward_hertz = real({$forward}.frequency)
let same_sweep = (length(forward_hertz) eq length(hertz)) & (vecmax(abs(forward_hertz - hertz)) le 1e-9*vecmax(hertz))
let full_band = (vecmin(hertz) ge 10e6*(1 - 1e-9)) & (vecmin(hertz) le 10e6*(1 + 1e-9)) & (vecmax(hertz) ge 20e9*(1 - 1e-9)) & (vecmax(hertz) le 20e9*(1 + 1e-9))
let forward_drive = (vecmax(mag({$forward}.v($mu_e1) - 1)) lt 1e-9) & (vecmax(mag({$forward}.v($mu_e2))) lt 1e-9)
let reverse_drive = (vecmax(mag(v($mu_e1))) lt 1e-9) & (vecmax(mag(v($mu_e2) - 1)) lt 1e-9)

* form the S-parameters
let s11 = 2*{$forward}.v($mu_in) - 1
let s21 = 2*{$forward}.v($mu_out)
let s12 = 2*v($mu_in)
let s22 = 2*v($mu_out) - 1
let loop = s12*s21

* Take 1 - |S11|^2 as the power delivered into the port over the available
* power, 4*50*Re(V*conj(I)) for a 1 V source, because 1 - |S11|^2 cancels to
* round-off where the input capacitor blocks the port and |S11| is near 1.
* The same term then forms |S22 - Delta*conj(S11)|, so its own error cancels.
let input_loss = 200*real({$forward}.v($mu_in)*conj(-{$forward}.i($mu_v1)))
let output_loss = 200*real(v($mu_out)*conj(-i($mu_v2)))
let mu = input_loss/(mag(s22*input_loss + loop*conj(s11)) + mag(loop))
let mu_prime = output_loss/(mag(s11*output_loss + loop*conj(s22)) + mag(loop))

* report the least values
let valid = same_sweep & full_band & forward_drive & reverse_drive
if valid
  let {$mu_prefix}mu_min = vecmin(mu)
  let {$mu_prefix}mu_min_freq = vecmax(hertz*(mu eq vecmin(mu)))
  let {$mu_prefix}mu_prime_min = vecmin(mu_prime)
  print {$mu_prefix}mu_min {$mu_prefix}mu_min_freq {$mu_prefix}mu_prime_min
else
  echo "Error: stability needs both port runs over 10 MHz to 20 GHz"
end
.endc
