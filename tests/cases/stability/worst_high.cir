Attenuator with output tanks, deep dip at 10 GHz

* ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50

* T pad, S21 = 49/51
Ra rf_in mid 1
Rb mid 0 1249.5
Rc mid pad_out 1

* tanks in series with port 2
La pad_out tank 10.86n
Ca pad_out tank 2.487n
Lb tank rf_out 81.27p
Cb tank rf_out 3.019p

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
