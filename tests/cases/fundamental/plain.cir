* fundamental of a tone on a level
.include tone.inc
.param harmonic=0
.control
set tone_name = tone_test
tran 1p 20n 10n 1p
let tone_output = v(drain)
.endc
.include ../../../benches/measure_fundamental.spice
.end
