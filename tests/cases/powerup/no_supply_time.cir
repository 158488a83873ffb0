Stages starting 41.05 us after power-up, with no time for the supply reaching vdd

.param good = 40u start = 41u
.include stand_in.inc

.control
set num_threads=1
tran 10n 70u 0 20n
.endc

.include ../../../benches/measure_powerup.spice
.include ../../../benches/measure_settle.spice
.end
