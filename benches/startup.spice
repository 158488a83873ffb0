ZINWA start-up from enable

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink and enable at 0.5 us
Iref iref 0 50u
Ven enpin 0 pwl(0 0 0.5u 0 0.5001u {vdd})
Ren enpin en 1k

* ports terminated
R1 rf_in 0 50
R2 rf_out 0 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.control
set num_threads=1
save i(l.xdut.xpassives.xld1.l1) i(l.xdut.xpassives.xld2.l1) i(vsupply) v(xdut.pw1) v(xdut.pw2)
tran 2n 20.5u 0 20n

* read the wells at 1 us, 1.5 us and 20 us after enable
meas tran vpw1_1us find v(xdut.pw1) at=1.5u
meas tran vpw2_1us find v(xdut.pw2) at=1.5u
meas tran vpw1_1p5us find v(xdut.pw1) at=2u
meas tran vpw2_1p5us find v(xdut.pw2) at=2u
meas tran vpw1_end find v(xdut.pw1) at=20.5u
meas tran vpw2_end find v(xdut.pw2) at=20.5u

* read the standby supply current just before enable
meas tran standby_current find i(vsupply) at=0.4u
let standby_ma = -1000*standby_current
print standby_ma

* write the currents and wells for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(l.xdut.xpassives.xld1.l1) i(l.xdut.xpassives.xld2.l1) i(vsupply) v(xdut.pw1) v(xdut.pw2)
.endc

.include measure_settle.spice
.end
