* Order run that saves no switch gate
.include fake.inc
.include base_order.inc
.control
set coarse_saves = ( v(en) v(bypass) v(vdd) i(viref) i(vsupply) v(xdut.enint) i(l.xdut.xpassives.xld1.l1) i(l.xdut.xpassives.xld2.l1) )
compose tone_in_levels values 0 0 0 0
compose tone_out_levels values 0 10m 0 0
.endc
.include run.inc
.include ../../../benches/measure_modes.spice
.end
