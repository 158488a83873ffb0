* fall edge worse, rf_out worse at the rise, rf_in at the fall
.include ports.inc
.param in_rise=6m out_rise=12m in_fall=25m out_fall=15m
.control
let burst_rise = 100n
let burst_fall = 400n
tran 5p 550n 0 5p
.endc
.include ../../../benches/measure_burst.spice
.end
