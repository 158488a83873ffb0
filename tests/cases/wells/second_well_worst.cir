* wells measurement, second well leaks least and is preset farthest off
.include toy_core.inc
.include toy_lna.inc
.include toy_bench.inc
.param rleak1=1e10 rleak2=1e11
.param preset1=0.5 preset2=0.25
.control
set junctions = 13
.endc
.include ../../../benches/measure_wells.spice
.end
