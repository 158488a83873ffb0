* two-tone intercept of a cubic stage, spur 0 low and 2m high
.include cubic.inc
.param spur_low=0 spur_high=2m
.control
tran 2p 300n 190n 2p
.endc
.include ../../../benches/measure_twotone.spice
.end
