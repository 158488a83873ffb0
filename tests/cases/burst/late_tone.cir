* 10 mV tone 200 ns after the rise edge, 1 mV at rf_in inside it
.include ports.inc
.param out_late=10m in_rise=1m
.control
let burst_rise = 100n
let burst_fall = 400n
tran 5p 550n 0 5p
.endc
.include ../../../benches/measure_burst.spice
.end
