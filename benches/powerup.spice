ZINWA power-up from 0 V, enable raised en_delay after the supply starts

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply from 0 V in 0.2 us
* The hold sources give the settled amplifier for the .op, and are set to
* zero for the transient.
Vsupply board lift pwl(0 0 0.2u {vdd})
Vlift lift 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink rising with the supply, and enable ramping over 0.2 us from
* en_delay: 0 raises it with the supply, 50u holds it low for 50 us
.param en_delay=0
Iref iref 0 pwl(0 0 0.2u 50u)
Ihold iref 0 50u
Ven enpin enstep pwl(0 0 {en_delay+1p} 0 {en_delay+0.2u} {vdd})
Vhold enstep 0 {vdd}
Ren enpin en 1k

* ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
R2 rf_out 0 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.include well_forcing.spice

* Run from 0 V with no operating point
* Every node starts at 0 V, the wells too, as on a board that has just been
* powered. The run must reach 20 us past the stages' start.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save i(l.xdut.xpassives.xld1.l1) i(l.xdut.xpassives.xld2.l1) i(vsupply) v(xdut.pw1) v(xdut.pw2) v(xdut.pwq) v(xdut.xcore.preset) v(xdut.enint) v(xdut.xmode.bg)
let supply_dc = @vlift[dc]
let enable_dc = @vhold[dc]
alter vlift = 0
alter ihold = 0
alter vhold = 0
tran 10n 260u 0 50n uic
.endc

.include measure_powerup.spice

* Restore the hold sources for the settled .op
.control
alter vlift = $&supply_dc
alter ihold = 50u
alter vhold = $&enable_dc
.endc

.include measure_settle.spice
.include measure_return.spice
.end
