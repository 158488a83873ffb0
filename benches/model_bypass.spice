* Bypass block bench for the model

* The whole amplifier in bypass, its ports held by ideal sources so that the
* currents give the Y-parameters at 2.40, 2.44 and 2.48 GHz.
.include model_stages.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink, enable and bypass
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k
Vbypass bypin 0 {vdd}
Rbypass bypin bypass 1k

* port sources
V1 rf_in 0 dc 0 ac 1
V2 rf_out 0 dc 0 ac 0

Xdut rf_in rf_out d1 d1 d2 en bypass iref vdd 0 0 0 zinwa_stages

.control
set num_threads=1
optran 1 1 1 0 10u 0
op

* drive port 1
ac lin 3 2.40e9 2.48e9
let y11 = -i(v1)
let y21 = -i(v2)
set parameters = ( y11 y21 )
.endc

.include model_bypass_print.spice

* drive port 2
.control
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac lin 3 2.40e9 2.48e9
let y12 = -i(v1)
let y22 = -i(v2)
set parameters = ( y12 y22 )
.endc

.include model_bypass_print.spice
