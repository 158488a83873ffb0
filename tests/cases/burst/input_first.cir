* rise edge worse, rf_in worse at the rise, rf_out at the fall
.include ports.inc
.param in_rise=20m out_rise=10m in_fall=5m out_fall=8m
.control
let burst_rise = 100n
let burst_fall = 400n
tran 5p 550n 0 5p
.endc
.include ../../../benches/measure_burst.spice
.end
