* two-tone intercept of a cubic stage, cut short at 250 ns
.include cubic.inc
.param spur_low=0 spur_high=0
.control
tran 2p 250n 190n 2p
.endc
.include ../../../benches/measure_twotone.spice
.end
