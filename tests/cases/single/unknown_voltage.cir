Single tone measurement, a device voltage that holds no vector

* 0.5 V peak at 2.44 GHz across the load: 2.5 mW, 3.979 dBm, so a gain of
* 13.979 dB from -10 dBm available. The supply draws 2 mA. The first device
* voltage peaks at 1.0 V, the second at 1.2 V in magnitude, below zero.
Vout out 0 dc 0 sin(0 0.5 2.44e9 0)
Vsup sup 0 dc 2
Va a 0 dc 0 sin(0.3 0.7 2.44e9 0)
Vb b 0 dc 0 sin(-0.5 0.7 2.44e9 0)

.control
set ngbehavior=hsa
tran 2p 60n 0 2p
let single_level = -10
let single_start = 25n
let single_stop = 50n
let single_out = v(out)
let single_supply = v(sup)
let dev_a = v(a)
let dev_b = v(b)
set single_voltages = ( dev_a dev_x dev_b )
.endc

.include ../../../benches/measure_single.spice
.end
