* Stage 1 block bench for the model: one transient at rf_in

* The deck that includes this file sets the control variable block_tones to
* 1, for one tone near compression that gives the quintic term, or to 2, for
* two small tones that give the cubic term. Each runs as a job of its own.
.include model_input_circuit.spice

* KLU solves the extracted core's matrix in this transient about a third
* faster than the default solver, with the same figures.
.option klu

.control
set num_threads=1
if $block_tones = 1
* one tone of -12.5 dBm available at 2.44 GHz, near the transistors'
* compression point at tt (runs/compression.md)
  set drive = 150m
  set second = 0
else
* two tones of -35 dBm available at 2.44 and 2.45 GHz, as the transistor
* bench drives them
  set drive = 11.25m
  set second = 11.25m
end
let drive_amplitude = $drive
print drive_amplitude
alter @v1[sin] = [ 0 $drive 2.44e9 0 ]
alter @v1b[sin] = [ 0 $second 2.45e9 0 ]
save v(d1)
tran 2p 300n 190n 2p
let tone_output = v(d1)
.endc

.include measure_products.spice
