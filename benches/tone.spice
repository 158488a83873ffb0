* One tone on the whole amplifier: gain, supply current and device voltages

* The deck that includes this file sets the parameters tone_level, the
* available input power in dBm, and tone_bypass, 1 in bypass and 0 in amplify,
* and the control variables tone_level_value to tone_level and
* tone_start_value and tone_stop_value to the window, which ends the run. Each level is a job of
* its own, because the floating wells move under a strong tone and each
* level needs its own window after they have.
*
* The device voltages are those of M1 to M4 and of the three bypass switches,
* as drain to source, gate to source and gate to drain, each judged by its
* magnitude against the 1.95 V to which the kit states its 1.8 V models
* valid. M1's and M3's drains are probed by their names in the extracted
* core, xinput_x and xgain_x, so this runs on the extraction only.
.include model_stages.spice
.include welldiodes_rs.spice

* KLU solves the extracted core's matrix in this transient about a third
* faster than the default solver, with the same figures.
.option klu

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink, enable and bypass
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k
Vbypass bypin 0 {tone_bypass*vdd}
Rbypass bypin bypass 1k

* one tone at 2.44 GHz from 50 ohm into the amplifier, and a 50 ohm load
Vtone e1 0 dc 0 sin(0 {sqrt(0.4)*pwr(10, tone_level/20)} 2.44e9 0)
R1 e1 rf_in 50
R2 rf_out 0 50

Xdut rf_in rf_out d1 d1 d2 en bypass iref vdd 0 0 0 zinwa_stages

.control
set num_threads=1
op
let single_idle_ma = -1000*i(vsupply)
print single_idle_ma

save v(rf_in) v(rf_out) i(vsupply) v(xdut.g1) v(xdut.s1) v(d1) v(xdut.cas1) v(xdut.g2) v(d2) v(xdut.cas2) v(xdut.rail) v(xdut.xcore.xinput_x) v(xdut.xcore.xgain_x) v(xdut.xmode.sw) v(xdut.xmode.swp)
tran 2p $tone_stop_value 0 2p
let single_level = $tone_level_value
let single_start = $tone_start_value
let single_stop = $tone_stop_value
let single_out = v(rf_out)
let single_supply = -1000*i(vsupply)

let x1 = v(xdut.xcore.xinput_x)
let x2 = v(xdut.xcore.xgain_x)
let m1_vds = x1 - v(xdut.s1)
let m1_vgs = v(xdut.g1) - v(xdut.s1)
let m1_vgd = v(xdut.g1) - x1
let m2_vds = v(d1) - x1
let m2_vgs = v(xdut.cas1) - x1
let m2_vgd = v(xdut.cas1) - v(d1)
let m3_vds = x2
let m3_vgs = v(xdut.g2)
let m3_vgd = v(xdut.g2) - x2
let m4_vds = v(d2) - x2
let m4_vgs = v(xdut.cas2) - x2
let m4_vgd = v(xdut.cas2) - v(d2)
* series switch rf_in to rf_out, input shunt g1 to s1, output shunt d2 to the rail
let mbp_vds = v(rf_out) - v(rf_in)
let mbp_vgs = v(xdut.xmode.sw) - v(rf_in)
let mbp_vgd = v(xdut.xmode.sw) - v(rf_out)
let msg_vds = v(xdut.g1) - v(xdut.s1)
let msg_vgs = v(xdut.xmode.sw) - v(xdut.s1)
let msg_vgd = v(xdut.xmode.sw) - v(xdut.g1)
let msd_vds = v(d2) - v(xdut.rail)
let msd_vgs = v(xdut.xmode.swp) - v(xdut.rail)
let msd_vgd = v(xdut.xmode.swp) - v(d2)
set single_voltages = ( m1_vds m1_vgs m1_vgd m2_vds m2_vgs m2_vgd m3_vds m3_vgs m3_vgd m4_vds m4_vgs m4_vgd mbp_vds mbp_vgs mbp_vgd msg_vds msg_vgs msg_vgd msd_vds msd_vgs msd_vgd )
.endc

.include measure_single.spice
