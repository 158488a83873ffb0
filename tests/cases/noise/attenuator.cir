Matched 6 dB attenuator

V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50 noisy=0
Ra rf_in mid 16.666666666666667
Rb mid 0 66.666666666666667
Rc mid rf_out 16.666666666666667
R2 rf_out 0 50 noisy=0
.temp 16.85

.control
noise v(rf_out) V1 lin 1 2.44e9 2.44e9
.endc

.include ../../../benches/measure_nf.spice
.end
