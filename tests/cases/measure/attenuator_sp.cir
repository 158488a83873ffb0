* matched 6 dB attenuator S-parameter case
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in mid 16.666666666666667
r2 mid 0 66.666666666666667
r3 mid out 16.666666666666667
v2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 2 1e7 2e10
wrdata attenuator_sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
