* Stage 2 block bench for the model: the circuit, which model_gain.spice and
* model_gain_tone.spice share

* The interstage capacitor is driven alone from its near plate c1, and stage 2
* is seen at d2, where it drives its tank and the output capacitor into the
* 50 ohm load. Stage 1 keeps its bias and its tank on d1, with the input
* terminated.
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

* two-tone drive at c1, noiseless terminations, and a probe current into d2
Vdrive c1 cb dc 0 ac 1 sin(0 0 2.44e9 0)
Vdriveb cb 0 dc 0 sin(0 0 2.45e9 0)
R1 rf_in 0 50 noisy=0
R2 rf_out 0 50 noisy=0
Iprobe 0 d2 dc 0 ac 0

Xdut rf_in rf_out c1 d1 d2 en 0 iref vdd 0 0 0 zinwa_stages
