Amplifier without a bias-good net

.subckt lna vss
Venint enint vss pwl(0 0 41u 0 41.1u 1.8)
.ends lna

Xdut 0 lna

.control
set num_threads=1
set supply_up = 0.2u
tran 10n 70u 0 20n
.endc

.include ../../../benches/measure_powerup.spice
.end
