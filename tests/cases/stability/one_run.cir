Attenuator swept from port 1 only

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
* sweep with port 1 driven
ac dec 50 10meg 20g
set forward = $curplot
.endc

.include ../../../benches/measure_mu.spice
.end
