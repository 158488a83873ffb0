Tone that starts after the window

* tone from 3.6 us
V1 e1 0 dc 0 sin(0 20m 2.44e9 3.6u)
R1 e1 rf_out 450
R2 rf_out 0 50

.control
set num_threads=1
save v(e1) v(rf_out)
tran 10p 3.5u 2.9u
.endc

.include ../../../benches/measure_tone.spice
.end
