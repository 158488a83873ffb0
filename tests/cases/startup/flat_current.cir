Supply current that ignores enable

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

* the supply draws its final current from the start
Bstage1 0 n1 I=time > 0.5e-6 ? 3e-3*(1 - exp(-(time - 0.5e-6)/0.3e-6)) : 0
Bstage2 0 n2 I=time > 0.5e-6 ? 2e-3*(1 - exp(-(time - 0.5e-6)/0.3e-6)) : 0
Isupply board 0 5m

.control
set num_threads=1
tran 2n 20.5u 0 20n
.endc

.include ../../../benches/measure_settle.spice
.end
