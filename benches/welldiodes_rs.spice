* Kit well diode series resistance removal

* The kit scales rs down by area, which leaves 1e-12 ohm in series with each
* well junction and swamps the nanoampere well currents in round-off. Set rs
* to zero so that the junction currents, not the round-off, set the wells.
.control
altermod @xdut.xwells.xdpw1:diodeint[rs]=0
altermod @xdut.xwells.xdpw2:diodeint[rs]=0
altermod @xdut.xwells.xdsub1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs]=0
altermod @xdut.xwells.xdsub2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs]=0
altermod @xdut.xwells.xdpwq:diodeint[rs]=0
altermod @xdut.xwells.xdsubq:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs]=0
.endc
