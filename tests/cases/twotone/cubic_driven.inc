* Memoryless cubic stage behind a matched input, at a drive of its own

* The output is 10 * vin - 1e4 * vin^3 plus an optional spur (spur_low at
* 2.43 GHz, spur_high at 2.46 GHz, both in quadrature with the products).
V1 e1 0 dc 0 sin(0 {drive} 2.44e9 0)
V1b e2 e1 dc 0 sin(0 {drive} 2.45e9 0)
R1 e2 rf_in 50
Rin rf_in 0 50
Bcubic core 0 v = 10 * v(rf_in) - 1e4 * v(rf_in)^3
Vspur_low low core dc 0 sin(0 {spur_low} 2.43e9 0 0 90)
Vspur_high rf_out low dc 0 sin(0 {spur_high} 2.46e9 0 0 90)
Rload rf_out 0 50
