* Worst burst at the last edge and worst settling at the second entry
.include fake.inc
.include base_order.inc
.control
alter @vtau[pwl] = [ 0 0.7 100u 0.7 100.001u 1.5 ]
compose tone_in_levels values 5m 0 0 0
compose tone_out_levels values 0 0 0 14m
.endc
.include run.inc
.include ../../../benches/measure_modes.spice
.end
