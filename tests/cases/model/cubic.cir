* two-tone intercept of a compiled stage with a known cubic term

* The input resonates at 2.44 GHz with Q = 1 behind the 50 ohm source, so the
* input capacitor carries the source EMF, and the load is 25 ohm.
V1 e1 0 dc 0 sin(0 11.25m 2.44e9 0)
V1b e2 e1 dc 0 sin(0 11.25m 2.45e9 0)
R1 e2 rf_in 50
R2 rf_out 0 50
N1 rf_in rf_out cubic
.model cubic zinwa_stage r_in=50 l_in=6.522742e-9 c_in=6.522742e-13
+ gm=0.04 gm3=-5.333333 r_out=50 l_out=1e-6 c_out=0
.control
tran 2p 300n 190n 2p
.endc
.include ../../../benches/measure_twotone.spice
.end
