Series resistor without a noise analysis

V1 e1 0 dc 0 ac 1
R1 e1 in 50 noisy=0
Rseries in rf_out 50
R2 rf_out 0 50 noisy=0
.temp 16.85

.control
op
ac lin 3 2.40e9 2.48e9
.endc

.include ../../../benches/measure_nf.spice
.end
