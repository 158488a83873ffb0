Bias currents with late overshoots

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

* last upward exits at 2.98, 2.48 and 2.28 us
Istage1 0 n1 pwl(0 0 0.5u 0 1u 1.1m 1.5u 1m 2.5u 1.05m 3.3u 1m)
Istage2 0 n2 pwl(0 0 0.5u 0 1u 2.2m 1.5u 2m 2u 2.1m 2.8u 2m)
Isupply board 0 pwl(0 0 0.5u 0 1u 5.5m 1.5u 5m 1.8u 5.25m 2.6u 5m)

.control
set num_threads=1
tran 2n 20.5u 0 20n
.endc

.include ../../../benches/measure_settle.spice
.end
