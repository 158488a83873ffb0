* wells measurement, two sources in a loop so that every analysis fails
.include toy_core.inc
.include toy_lna.inc
.include toy_bench.inc
.param rleak1=1e11 rleak2=1e10
.param preset1=0.5 preset2=0.45
Vloop1 loop 0 1
Vloop2 loop 0 2
.control
set junctions = 13
.endc
.include ../../../benches/measure_wells.spice
.end
