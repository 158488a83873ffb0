* Switch that closes with en and bypass high and iref off
.include fake.inc
Ven en 0 pwl(0 0 10u 0 10.001u 1.8)
Vbypass bypass 0 pwl(0 0 40u 0 40.001u 1.8 240u 1.8 240.001u 0)
Iref irefsink 0 pwl(0 0 70u 0 70.1u 50u)
.control
alter vfault dc = 1
compose mode_edges values 10u 40u 70u 240u
let mode_end = 270u
compose tone_in_levels values 0 0 0 0
compose tone_out_levels values 0 0 0 0
.endc
.include run.inc
.include ../../../benches/measure_modes.spice
.end
