Shunt resistor and coil, three points

V1 e1 0 dc 0 ac 1
R1 e1 rf_out 50 noisy=0
* 50 ohm of reactance at 2.44 GHz
Rshunt rf_out tap 25
Lshunt tap 0 3.261372e-9
R2 rf_out 0 50 noisy=0
.temp 16.85

.control
noise v(rf_out) V1 lin 3 2.0e9 2.88e9
.endc

.include ../../../benches/measure_nf.spice
.end
