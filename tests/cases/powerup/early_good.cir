Stages starting 60.05 us after power-up, bias-good at 10.05 us

.param good = 10u start = 60u
.include stand_in.inc

.control
set num_threads=1
set supply_up = 0.2u
tran 10n 90u 0 20n
.endc

.include ../../../benches/measure_powerup.spice
.include ../../../benches/measure_settle.spice
.end
