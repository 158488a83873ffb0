* Bench around the stand-in, named as in the wells bench

Ven enpin enstep pwl(0 0 0.5u 0 0.5001u 1.8)
Vhold enstep 0 1.8
Ren enpin en 1k
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
Xdut rf_in rf_out en toy_lna
.include ../../../benches/well_forcing.spice
