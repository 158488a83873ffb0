* a linear stage never compresses, so the sweep must fail
Vcomp e 0 dc 0 sin(0 0 2.44e9 0)
R1 e rf_in 50
Rin rf_in 0 50
Blinear rf_out 0 v = 10 * v(rf_in)
Rload rf_out 0 50
.control
set compression_levels = ( -40 -30 -20 )
.endc
.include ../../../benches/measure_compression.spice
.end
