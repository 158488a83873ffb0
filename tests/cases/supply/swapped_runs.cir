Divider with the signal run first

* supply divider of 0.5, then 450 ohm into the 25 ohm output
Vsupply board 0 dc 0 ac 0
Rsupply board vdd 50
Rground vdd 0 50
Esupply ripple 0 vdd 0 1
Rcouple ripple rf_out 450

* input divider of 0.5, gain 4, then 50 ohm into the 45 ohm output
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
Rin rf_in 0 50
Eamp amp 0 rf_in 0 4
Rout amp rf_out 50
R2 rf_out 0 50

.control
op
ac lin 5 2.42e9 2.46e9
alter @vsupply[acmag] = 1
alter @v1[acmag] = 0
ac lin 5 2.42e9 2.46e9
.endc

.include ../../../benches/measure_rejection.spice
.end
