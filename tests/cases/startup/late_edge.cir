Exponential bias currents from a late edge

* coils that carry the stage currents
.subckt coil a b
L1 a b 1n
.ends coil

.subckt passives n1 n2
Xld1 n1 0 coil
Xld2 n2 0 coil
.ends passives

.subckt stages n1 n2
Xpassives n1 n2 passives
.ends stages

Xdut n1 n2 stages
Vsupply board 0 1.8

* enable at 2 us, tau 1, 0.6 and 0.4 us
Bstage1 0 n1 I=time > 2e-6 ? 3e-3*(1 - exp(-(time - 2e-6)/1e-6)) : 0
Bstage2 0 n2 I=time > 2e-6 ? 2e-3*(1 - exp(-(time - 2e-6)/0.6e-6)) : 0
Bsupply board 0 I=time > 2e-6 ? 5e-3*(1 - exp(-(time - 2e-6)/0.4e-6)) : 0

.control
set num_threads=1
tran 2n 22.5u 0 20n
set settle_start = 2u
.endc

.include ../../../benches/measure_settle.spice
.end
