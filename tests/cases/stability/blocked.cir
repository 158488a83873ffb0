Attenuator blocked at both ports

* ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50

* series capacitors
C1 rf_in pad_in 0.1f
C2 pad_out rf_out 1p

* T pad, S21 = 49/51
Ra pad_in mid 1
Rb mid 0 1249.5
Rc mid pad_out 1

.control
* sweep with port 1 driven, then port 2
ac dec 50 10meg 20g
set forward = $curplot
alter @v1[acmag]=0
alter @v2[acmag]=1
ac dec 50 10meg 20g
set reverse = $curplot
.endc

.include ../../../benches/measure_mu.spice
.end
