* Stage 1 block bench for the model: the circuit, which model_input.spice and
* model_input_tone.spice share

* The whole amplifier is driven at rf_in. Stage 1 is seen at d1, where it
* drives its tank and the interstage capacitor into stage 2, its load.
.include model_stages.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink and enable
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k

* two-tone source with noiseless ports, and a probe current into d1
V1 e1 0 dc 0 ac 1 sin(0 0 2.44e9 0)
V1b e2 e1 dc 0 sin(0 0 2.45e9 0)
R1 e2 rf_in 50 noisy=0
R2 rf_out 0 50 noisy=0
Iprobe 0 d1 dc 0 ac 0

Xdut rf_in rf_out d1 d1 d2 en 0 iref vdd 0 0 0 zinwa_stages
