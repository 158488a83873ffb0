Resonator pad with its output on another node

* ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 out 50

* input resonator, tuned to 2.42 GHz
L1 rf_in tuned 10n
C1 tuned pad_in 0.4325p

* T pad, its series arm shorted at 2.35 GHz
Ra pad_in mid 20
Lk pad_in trap 5n
Ck trap mid 0.9173p
Rb mid 0 100
Rc mid out 30

.control
* sweep with port 1 driven, then port 2
ac lin 31 2.3e9 2.6e9
set forward_band = $curplot
alter @v1[acmag]=0
alter @v2[acmag]=1
ac lin 31 2.3e9 2.6e9
set reverse_band = $curplot
.endc

.include ../../../benches/measure_band.spice
.end
