* two-tone intercept of a cubic stage driven at -15 dBm per tone
.include cubic_driven.inc
.param spur_low=0 spur_high=0 drive=112.5m
.control
tran 2p 300n 190n 2p
set twotone_level = -15
.endc
.include ../../../benches/measure_twotone.spice
.end
