* bench without a fall edge
.include ports.inc
.param out_rise=10m
.control
let burst_rise = 100n
tran 5p 550n 0 5p
.endc
.include ../../../benches/measure_burst.spice
.end
