Output node missing

V1 e1 0 dc 0 sin(0 20m 2.44e9 3u)
R1 e1 lna_out 450
R2 lna_out 0 50

.control
set num_threads=1
save v(e1) v(lna_out)
tran 10p 3.5u 2.9u
.endc

.include ../../../benches/measure_tone.spice
.end
