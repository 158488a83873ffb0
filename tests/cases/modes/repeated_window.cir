* Window run listed twice, as a failed run leaves it
.include fake.inc
.include base_order.inc
.control
set repeat_window
compose tone_in_levels values 0 0 0
compose tone_out_levels values 0 10m 0
.endc
.include run.inc
.include ../../../benches/measure_modes.spice
.end
