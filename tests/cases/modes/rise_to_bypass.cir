* Rise to bypass and back to amplify with a tone after the en edge
.include fake.inc
.include base_order.inc
.control
compose tone_in_levels values 0 0 0 0
compose tone_out_levels values 0 10m 0 0
.endc
.include run.inc
.include ../../../benches/measure_modes.spice
.end
