* compression of a cubic stage, levels rising through 1 dB
.include cubic.inc
.control
set compression_levels = ( -40 -35 -31 -29 -28 -26 )
.endc
.include ../../../benches/measure_compression.spice
.end
