* One window run fewer than the edges
.include fake.inc
.include base_order.inc
.control
compose tone_in_levels values 0 0 0
compose tone_out_levels values 0 10m 0
.endc
.include run.inc
.include ../../../benches/measure_modes.spice
.end
