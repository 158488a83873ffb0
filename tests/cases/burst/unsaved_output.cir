* run that saves no filtered rf_out
.include ports.inc
.param out_rise=10m
.control
let burst_rise = 100n
let burst_fall = 400n
save v(burst_in)
tran 5p 550n 0 5p
.endc
.include ../../../benches/measure_burst.spice
.end
