* return measurement, preset 0.45 and 0.55 V against a rest of 0.4 V
.include ../wells/toy_core.inc
.include ../wells/toy_lna.inc
.include toy_bench.inc
.param rleak1=1e11 rleak2=1e10
.param preset1=0.45 preset2=0.55
.control
tran 5n 5u 0 20n
set return_time = 3u
.endc
.include ../../../benches/measure_return.spice
.end
