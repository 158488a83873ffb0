* En and then iref into amplify, which waits for bias-good
.include fake.inc
Ven en 0 pwl(0 0 10u 0 10.001u 1.8)
Vbypass bypass 0 0
Iref irefsink 0 pwl(0 0 40u 0 40.1u 50u)
.control
compose mode_edges values 10u 40u
let mode_end = 210u
compose tone_in_levels values 0 0
compose tone_out_levels values 0 0
.endc
.include run.inc
.include ../../../benches/measure_modes.spice
.end
