ZINWA power-up from 0 V, the supply rising over ramp and enable raised with it or en_delay after it

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply from 0 V to vdd over ramp
* The hold sources give the settled amplifier for the .op, and are set to
* zero for the transient.
.param ramp=0.2u
Vsupply board lift pwl(0 0 {ramp} {vdd})
Vlift lift 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink
* Its 50 uA rise with the board supply, and fall away below about 0.2 V at
* the pin, as a transistor sink's do, so it never pulls the pin under vss
* while the mirror is still without supply. With the hold source restored,
* the board supply is vdd and the sink gives its 50 uA to the .op.
Biref iref 0 i = 50u * min(max(v(board) / {vdd}, 0), 1) * tanh(max(v(iref), 0) / 0.1)

* enable, through 1 kohm
* en_delay 0 raises it with the supply, over the same ramp. Otherwise it
* rises over 0.2 us from en_delay after the supply reaches vdd.
.param en_delay=0
.param en_from = {en_delay > 0 ? ramp + en_delay : 1p}
.param en_to = {en_delay > 0 ? ramp + en_delay + 0.2u : ramp}
Ven enpin enstep pwl(0 0 {en_from} 0 {en_to} {vdd})
Vhold enstep 0 {vdd}
Ren enpin en 1k

* the end of the supply's ramp, and the run's end 300 us past that plus
* en_delay, for the control section
.csparam ramp_end = {ramp}
.csparam run_stop = {ramp + en_delay + 300u}

* ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
R2 rf_out 0 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.include well_forcing.spice

* Run from 0 V with no operating point
* Every node starts at 0 V, the wells too, as on a board that has just been
* powered. The run reaches 300 us past the later of the supply and the
* enable, which leaves the stages 20 us to settle after the longest wake-up
* delay.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save i(l.xdut.xpassives.xld1.l1) i(l.xdut.xpassives.xld2.l1) i(vsupply) v(xdut.pw1) v(xdut.pw2) v(xdut.pwq) v(xdut.xcore.preset) v(xdut.enint) v(xdut.xmode.bg)
let supply_dc = @vlift[dc]
let enable_dc = @vhold[dc]
set supply_up = "$&ramp_end"
alter vlift = 0
alter vhold = 0
tran 10n $&run_stop 0 50n uic
.endc

.include measure_powerup.spice

* Restore the hold sources for the settled .op
.control
alter vlift = $&supply_dc
alter vhold = $&enable_dc
.endc

.include measure_settle.spice
.include measure_return.spice
.end
