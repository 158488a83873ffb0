* run saved from after the rise edge
.include ports.inc
.param out_rise=10m
.control
let burst_rise = 100n
let burst_fall = 400n
tran 5p 550n 150n 5p
.endc
.include ../../../benches/measure_burst.spice
.end
