* Memoryless cubic stage behind a matched input, driven by vcomp

* The output is 10 * vin - 1e4 * vin^3 into 50 ohm, so each tone of amplitude
* a at rf_in gives 10 * a * (1 - 750 * a^2) at rf_out.
Vcomp e 0 dc 0 sin(0 0 2.44e9 0)
R1 e rf_in 50
Rin rf_in 0 50
Bcubic rf_out 0 v = 10 * v(rf_in) - 1e4 * v(rf_in)^3
Rload rf_out 0 50
