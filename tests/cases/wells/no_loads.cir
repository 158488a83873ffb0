* wells measurement, a stand-in without Rd1 and Ld2
.include toy_core.inc
.include no_loads_lna.inc
.include toy_bench.inc
.param rleak1=1e11 rleak2=1e10
.param preset1=0.5 preset2=0.45
.control
set junctions = 13
.endc
.include ../../../benches/measure_wells.spice
.end
