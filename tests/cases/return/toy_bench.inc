* Bench around the stand-in, with the stages off from 1 to 3 us

Ven en 0 pwl(0 1.8 1u 1.8 1.001u 0 3u 0 3.001u 1.8)
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
Xdut rf_in rf_out en toy_lna
.include ../../../benches/well_forcing.spice
