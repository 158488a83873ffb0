Internal enable that never rises

.param good = 40u start = 100u
.include stand_in.inc

.control
set num_threads=1
set supply_up = 0.2u
tran 10n 70u 0 20n
.endc

.include ../../../benches/measure_powerup.spice
.include ../../../benches/measure_settle.spice
.end
