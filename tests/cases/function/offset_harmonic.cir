Tone with an offset and a second harmonic

* source offset by 50 mV
V1 e1 0 dc 50m sin(50m 20m 2.44e9 3u)
R1 e1 0 50

* output tone of 100 mV, shifted by 1.1 rad, on 0.9 V with 50 mV at 4.88 GHz
Bout rf_out 0 V=0.9 + (time > 3e-6 ? 0.1*sin(2*pi*2.44e9*(time - 3e-6) + 1.1) : 0) + 50e-3*sin(2*pi*4.88e9*time + 0.4)
R2 rf_out 0 50

.control
set num_threads=1
save v(e1) v(rf_out)
tran 10p 3.5u 2.9u
.endc

.include ../../../benches/measure_tone.spice
.end
