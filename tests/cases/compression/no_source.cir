* a deck whose drive is not named vcomp must be refused
V1 e 0 dc 0 sin(0 0 2.44e9 0)
R1 e rf_in 50
Rin rf_in 0 50
Bcubic rf_out 0 v = 10 * v(rf_in) - 1e4 * v(rf_in)^3
Rload rf_out 0 50
.control
set compression_levels = ( -40 -35 -31 -29 -28 -26 )
.endc
.include ../../../benches/measure_compression.spice
.end
