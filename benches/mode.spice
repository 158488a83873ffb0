ZINWA bypass round trip

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink, enable, and bypass from 1 to 3 us
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k
Vbypass bypin 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
Rbypass bypin bypass 1k

* ports terminated, no tone
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
R2 rf_out 0 50

Xdut rf_in rf_out en bypass iref vdd 0 0 0 zinwa_lna

.include well_forcing.spice

* Run both edges with fine steps for the bursts
* Each burst window is 1.5 us, so it holds the switch closing after the
* cascodes fall, the stages starting after the return and the release of the
* wells, not the first 100 ns alone.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(burst_in) v(burst_out)
tran 10p 4.6u 0 20p
let burst_rise = 1u
let burst_fall = 3u
set burst_window = 1.5u
.endc

.include measure_burst.spice

* Run on to 20 us after the return for the settling and the release
.control
save i(l.xdut.xpassives.xld1.l1) i(l.xdut.xpassives.xld2.l1) i(vsupply) v(xdut.pw1) v(xdut.pw2) v(xdut.xcore.preset) v(xdut.xmode.sw)
tran 2n 23.5u 0 20n
* curves for the datasheet's mode plot
set wr_singlescale
set wr_vecnames
wrdata mode.dat i(l.xdut.xpassives.xld1.l1) i(l.xdut.xpassives.xld2.l1) v(xdut.xmode.sw) v(xdut.pw1) v(xdut.pw2)
set settle_start = 3u
set return_time = 3u
.endc

.include measure_settle.spice
.include measure_return.spice
.end
