* two-tone intercept of a cubic stage, spur 2m low and 0 high
.include cubic.inc
.param spur_low=2m spur_high=0
.control
tran 2p 300n 190n 2p
.endc
.include ../../../benches/measure_twotone.spice
.end
