Attenuator swept to 10 GHz only

* ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50

* T pad, S21 = 1/2
Ra rf_in mid {50/3}
Rb mid 0 {200/3}
Rc mid rf_out {50/3}

.control
* sweep with port 1 driven, then port 2
ac dec 50 10meg 10g
set forward = $curplot
alter @v1[acmag]=0
alter @v2[acmag]=1
ac dec 50 10meg 10g
set reverse = $curplot
.endc

.include ../../../benches/measure_mu.spice
.end
