* run that stops inside the fall window
.include ports.inc
.param out_rise=10m
.control
let burst_rise = 100n
let burst_fall = 400n
tran 5p 450n 0 5p
.endc
.include ../../../benches/measure_burst.spice
.end
