* Worst burst at the first edge and worst settling at the first entry
.include fake.inc
.include base_order.inc
.control
alter @vtau[pwl] = [ 0 2 100u 2 100.001u 0.8 ]
compose tone_in_levels values 20m 0 0 0
compose tone_out_levels values 0 0 0 6m
.endc
.include run.inc
.include ../../../benches/measure_modes.spice
.end
