* return measurement, run that stops before the release
.include ../wells/toy_core.inc
.include ../wells/toy_lna.inc
.include toy_bench.inc
.param rleak1=1e11 rleak2=1e10
.param preset1=0.5 preset2=0.45
.control
tran 5n 3.5u 0 20n
set return_time = 3u
.endc
.include ../../../benches/measure_return.spice
.end
