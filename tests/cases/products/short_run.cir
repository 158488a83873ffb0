* products of a run that stops inside the window
.include tones.inc
.param product_low=2m product_high=1m
.control
tran 2p 250n 150n 2p
let tone_output = v(drain)
.endc
.include ../../../benches/measure_products.spice
.end
