* Stage 2 block bench for the model: one transient at c1

* The deck that includes this file sets the control variable block_tones to
* 1, for one tone near compression that gives the quintic term, or to 2, for
* two small tones that give the cubic term. Each runs as a job of its own.
.include model_gain_circuit.spice

* KLU solves the extracted core's matrix in this transient about a third
* faster than the default solver, with the same figures.
.option klu

.control
set num_threads=1
if $block_tones = 1
* one tone of 530 mV at 2.44 GHz, about what stage 1 gives for -12.5 dBm
* at rf_in, near the transistors' compression point at tt
  set drive = 530m
  set second = 0
else
* two tones of 40 mV at 2.44 and 2.45 GHz, about what stage 1 gives for
* -35 dBm at rf_in
  set drive = 40m
  set second = 40m
end
let drive_amplitude = $drive
print drive_amplitude
alter @vdrive[sin] = [ 0 $drive 2.44e9 0 ]
alter @vdriveb[sin] = [ 0 $second 2.45e9 0 ]
save v(d2)
tran 2p 300n 190n 2p
let tone_output = v(d2)
.endc

.include measure_products.spice
