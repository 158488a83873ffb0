ZINWA on a lossless load

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice
.include board.spice

* source on rf_in, and a lossless load on the board side of rf_out
* The load is a coil in parallel with a capacitor. Left at 1 uH and 1 fF, they
* leave the port open in band, so a run sets one of them.
.param load_l = 1u
.param load_c = 1f
R1 rf_in 0 50
Lload rf_out 0 {load_l}
Cload rf_out 0 {load_c}

* 1 mA for 50 ps into the load at 10 ns
Ikick 0 rf_out pulse(0 1m 10n 10p 10p 40p 1)

.control
set num_threads=1
save rf_out
* Hold the step to 5 ps so that ringing up to 20 GHz is resolved.
tran 5p 70n 0 5p
set ringdown_node = rf_out
.endc

.include measure_ringdown.spice
.end
