* wells measurement, second well leaks least
.include toy_core.inc
.include toy_lna.inc
.include toy_bench.inc
.param rleak1=1e10 rleak2=1e11
.control
set junctions = 13
.endc
.include ../../../benches/measure_wells.spice
.end
