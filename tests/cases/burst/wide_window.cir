* 10 mV tone 200 ns after the rise edge, inside a window of 300 ns
.include ports.inc
.param out_late=10m in_rise=1m
.control
let burst_rise = 100n
let burst_fall = 400n
tran 5p 750n 0 5p
set burst_window = 300n
.endc
.include ../../../benches/measure_burst.spice
.end
