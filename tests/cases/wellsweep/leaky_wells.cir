* forced-well sweep of two resistive wells
.include ../wells/toy_core.inc
.include ../wells/toy_lna.inc
.include ../wells/toy_bench.inc
.param rleak1=1e8 rleak2=2e8
.param preset1=0.5 preset2=0.45
.include ../../../benches/measure_wellsweep.spice
.end
