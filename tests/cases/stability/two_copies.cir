Two attenuators, the floating copy the lossier

* floating copy ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50

* tied copy ports
Vconv1 conv_e1 0 dc 0 ac 1
Rconv1 conv_e1 conv_in 50
Vconv2 conv_e2 0 dc 0 ac 0
Rconv2 conv_e2 conv_out 50

* floating copy, T pad with S21 = 1/2 and a deep dip at 10 GHz
Ra_floating rf_in floating_mid {50/3}
Rb_floating floating_mid 0 {200/3}
Rc_floating floating_mid floating_pad {50/3}
La_floating floating_pad floating_tank 10.86n
Ca_floating floating_pad floating_tank 2.487n
Lb_floating floating_tank rf_out 81.27p
Cb_floating floating_tank rf_out 3.019p

* tied copy, T pad with S21 = 49/51 and a deep dip at 30 MHz
Ra_tied conv_in tied_mid 1
Rb_tied tied_mid 0 1249.5
Rc_tied tied_mid tied_pad 1
La_tied tied_pad tied_tank 26.96n
Ca_tied tied_pad tied_tank 1.001n
Lb_tied tied_tank conv_out 32.73p
Cb_tied tied_tank conv_out 7.496p

.control
* sweep with port 1 of both copies driven, then port 2
ac dec 50 10meg 20g
set forward = $curplot
alter @v1[acmag]=0
alter @vconv1[acmag]=0
alter @v2[acmag]=1
alter @vconv2[acmag]=1
ac dec 50 10meg 20g
set reverse = $curplot
.endc

.control
set mu_prefix = floating_
set mu_in = rf_in
set mu_out = rf_out
set mu_e1 = e1
set mu_e2 = e2
set mu_v1 = v1
set mu_v2 = v2
.endc
.include ../../../benches/measure_mu.spice

.control
set mu_prefix = tied_
set mu_in = conv_in
set mu_out = conv_out
set mu_e1 = conv_e1
set mu_e2 = conv_e2
set mu_v1 = vconv1
set mu_v2 = vconv2
.endc
.include ../../../benches/measure_mu.spice

.end
