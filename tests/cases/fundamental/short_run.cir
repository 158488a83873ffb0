* fundamental of a run that stops inside the window
.include tone.inc
.param harmonic=0
.control
set tone_name = tone_test
tran 1p 15n 5n 1p
let tone_output = v(drain)
.endc
.include ../../../benches/measure_fundamental.spice
.end
