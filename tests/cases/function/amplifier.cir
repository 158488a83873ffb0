Tone through an amplifier of five

* -30 dBm available at 2.44 GHz from 3 us
V1 e1 0 dc 0 sin(0 20m 2.44e9 3u)
R1 e1 0 50
Eamplifier rf_out 0 e1 0 5
R2 rf_out 0 50

.control
set num_threads=1
save v(e1) v(rf_out)
tran 10p 3.5u 2.9u
.endc

.include ../../../benches/measure_tone.spice
.end
