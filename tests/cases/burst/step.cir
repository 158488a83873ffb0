* 10 mV step over 20 ns at rf_in after the rise edge
.include ports.inc
.param in_step=10m
.control
let burst_rise = 100n
let burst_fall = 400n
tran 5p 550n 0 5p
.endc
.include ../../../benches/measure_burst.spice
.end
