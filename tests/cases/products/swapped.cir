* products of 1 mV below and 2 mV above the tones
.include tones.inc
.param product_low=1m product_high=2m
.control
tran 2p 300n 190n 2p
let tone_output = v(drain)
.endc
.include ../../../benches/measure_products.spice
.end
