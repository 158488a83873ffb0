Dividers with the tied copy coupling more

Vsupply board 0 dc 1.8 ac 1

* floating copy, 450 ohm into 50 ohm
Rfloating board rf_out 450
R2 rf_out 0 50

* tied copy, 50 ohm into 50 ohm
Rtied board conv_out 50
Rconv_out conv_out 0 50

.control
op

* name the stability figures of both copies
set stability = $curplot
let floating_mu_min = 1.5
let tied_mu_min = 1

ac lin 5 2.42e9 2.46e9
.endc

.include ../../../benches/measure_isolation.spice
.end
