* Bypass edge 10 us after the stages start
.include fake.inc
Ven en 0 pwl(0 0 60u 0 60.001u 1.8)
Vbypass bypass 0 pwl(0 0 70u 0 70.001u 1.8)
Iref irefsink 0 pwl(0 0 10u 0 10.1u 50u)
.control
compose mode_edges values 10u 60u 70u
let mode_end = 100u
compose tone_in_levels values 0 0 0
compose tone_out_levels values 0 0 0
.endc
.include run.inc
.include ../../../benches/measure_modes.spice
.end
