* Stand-in amplifier with the nets that the power-up measurement reads

* coils that carry the stage currents
.subckt coil a b
L1 a b 1n
.ends coil

.subckt passives n1 n2
Xld1 n1 0 coil
Xld2 n2 0 coil
.ends passives

* bias-good rises through 0.9 V at {good} + 50 ns
.subckt mode vss
Vbg bg vss pwl(0 0 {good} 0 {good + 100n} 1.8)
.ends mode

* internal enable rises through 0.9 V at {start} + 50 ns
.subckt lna n1 n2 vss
Xpassives n1 n2 passives
Xmode vss mode
Venint enint vss pwl(0 0 {start} 0 {start + 100n} 1.8)
.ends lna

Xdut n1 n2 0 lna
Vsupply board 0 1.8

* currents from the enable's crossing, tau 1, 0.6 and 0.4 us
.param edge = {start + 50n}
Bstage1 0 n1 I=time > edge ? 3e-3*(1 - exp(-(time - edge)/1e-6)) : 0
Bstage2 0 n2 I=time > edge ? 2e-3*(1 - exp(-(time - edge)/0.6e-6)) : 0
Bsupply board 0 I=time > edge ? 5e-3*(1 - exp(-(time - edge)/0.4e-6)) : 0
