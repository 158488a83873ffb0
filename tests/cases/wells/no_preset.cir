* wells measurement, a stand-in without the preset net
.include no_preset_core.inc
.include toy_lna.inc
.include toy_bench.inc
.param rleak1=1e10 rleak2=1e10
.control
set junctions = 13
.endc
.include ../../../benches/measure_wells.spice
.end
