ZINWA supply kick

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed pad 0.5

* reference sink and enable
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k

* terminated ports
R1 rf_in 0 50
R2 rf_out 0 50

* 1 mA for 1 ns into the on-chip rail behind the choke
* The probe source names the rail vdd, for the measurement, and carries only
* the kick.
Vprobe vdd xdut.rail 0
Ikick 0 vdd pulse(0 1m 10n 100p 100p 1n 1)

Xdut rf_in rf_out en 0 iref pad 0 0 0 zinwa_lna

.control
set num_threads=1
save vdd

* Hold the step to 5 ps so that ringing at 2.4 GHz is resolved.
tran 5p 70n 0 5p
.endc

.include measure_ringdown.spice
.end
