* ZINWA top-level passives

.include zinwa_coil.spice

* c1 is the near plate of the interstage coupling capacitor. The amplifier
* ties it to d1, and the stage 2 block bench drives it alone.
.subckt zinwa_passives rf_in g1 s1 d1 c1 g2 d2 rf_out vdd vss

* input match
XCin rf_in a sky130_fd_pr__cap_mim_m3_1 W=54 L=54
Xlg a g1 zinwa_coil l=5.3n
Xls s1 vss zinwa_coil l=1n

* stage 1 tank, tuned to vdd
Xld1 vdd d1 zinwa_coil l=8n
XCt1 d1 vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* Rd1 about 142 ohm loads the tank to Q near 1, which sets 16.8 dB at tt
* and lowers the drive into stage 2, whose expansion sets the intercept
XRd1 d1 vdd vss sky130_fd_pr__res_high_po W=5.73 L=1.5
XCc c1 g2 sky130_fd_pr__cap_mim_m3_1 W=31 L=31

* stage 2 tank and output match
Xld2 vdd d2 zinwa_coil l=4n
XCt2 d2 vdd sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCout d2 rf_out sky130_fd_pr__cap_mim_m3_1 W=17 L=17
* output snubber, lossy above 10 GHz where the drawn drain to source
* capacitance of M4 gives the output a negative resistance
XRsn d2 sn vss sky130_fd_pr__res_high_po W=5.73 L=1.8
XCsn sn vdd sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* supply decoupling, about 65 pF undamped
XCdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 W=90 L=90
XCdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 W=90 L=90
XCdec3 vdd vss sky130_fd_pr__cap_mim_m3_1 W=90 L=90
XCdec4 vdd vss sky130_fd_pr__cap_mim_m3_1 W=90 L=90
.ends zinwa_passives
