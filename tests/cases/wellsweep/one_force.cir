* forced-well sweep with the second forcing source missing
.include ../wells/toy_core.inc
.include ../wells/toy_lna.inc
Ven en 0 1.8
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
Xdut rf_in rf_out en toy_lna
Vforce1 force1 0 0
Rforce1 force1 xdut.pw1 1e15
.param rleak1=1e8 rleak2=2e8
.param preset1=0.5 preset2=0.45
.include ../../../benches/measure_wellsweep.spice
.end
