Series resistor of half the source

V1 e1 0 dc 0 ac 1
R1 e1 in 100 noisy=0
Rseries in rf_out 50
R2 rf_out 0 50 noisy=0
.temp 16.85

.control
noise v(rf_out) V1 lin 1 2.44e9 2.44e9
.endc

.include ../../../benches/measure_nf.spice
.end
