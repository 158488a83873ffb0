Stages starting 41.05 us after power-up, before the supply reaches vdd at 50 us

.param good = 40u start = 41u
.include stand_in.inc

.control
set num_threads=1
set supply_up = 50u
tran 10n 90u 0 20n
.endc

.include ../../../benches/measure_powerup.spice
.include ../../../benches/measure_settle.spice
.end
