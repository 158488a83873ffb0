* levels that do not rise must be refused
.include cubic.inc
.control
set compression_levels = ( -40 -28 -31 -26 )
.endc
.include ../../../benches/measure_compression.spice
.end
