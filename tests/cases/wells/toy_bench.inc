* Bench around the stand-in, named as in the wells bench

Ven enpin enstep pwl(0 0 0.5u 0 0.5001u 1.8)
Vhold enstep 0 1.8
Ren enpin en 1k
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
Xdut rf_in rf_out en toy_lna
Vforce1 force1 0 0
Lforce1 force1 choke1 1
Rforce1 choke1 xdut.pw1 1e15
Vforce2 force2 0 0
Lforce2 force2 choke2 1
Rforce2 choke2 xdut.pw2 1e15
