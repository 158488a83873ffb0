* products of 2 mV below and 1 mV above the tones
.include tones.inc
.param product_low=2m product_high=1m
.control
tran 2p 300n 190n 2p
let tone_output = v(drain)
.endc
.include ../../../benches/measure_products.spice
.end
