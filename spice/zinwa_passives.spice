* ZINWA top-level passives

.include zinwa_coil.spice

* c1 is the near plate of the interstage coupling capacitor. The amplifier
* ties it to d1, and the stage 2 block bench drives it alone. rail is the
* on-chip supply behind the choke, and it feeds the core too.
.subckt zinwa_passives rf_in g1 s1 d1 c1 g2 d2 rf_out vdd rail vss vss_in vss_dec lbond_in=0.5n

* input match
XCin rf_in a sky130_fd_pr__cap_mim_m3_1 W=54 L=54
Xlg a g1 zinwa_coil l=5.35n
* Ls is 1.3 nH in all: a 0.8 nH coil and the 0.5 nH bond of vss_in, with
* its 0.5 ohm loss
Xls s1 ls zinwa_coil l=0.8n
Lbond_in ls bond_in {lbond_in}
Rbond_in bond_in vss_in 0.5

* stage 1 tank, tuned to the rail
Xld1 rail d1 zinwa_coil l=8n
XCt1 d1 rail sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* Rd1 about 142 ohm loads the tank to Q near 1, which sets 16.3 dB at tt
* and lowers the drive into stage 2, whose expansion sets the intercept
XRd1 d1 rail vss sky130_fd_pr__res_high_po W=5.73 L=1.5
XCc c1 g2 sky130_fd_pr__cap_mim_m3_1 W=31 L=31

* stage 2 tank and output match
* Ct2 and Cout centre S22 between the cap corners. The coil's Q sets the
* loaded Q of the match near 6, so S22 stays under -10 dB at tt only.
Xld2 rail d2 zinwa_coil l=4n
XCt2 d2 rail sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5
XCout d2 rf_out sky130_fd_pr__cap_mim_m3_1 W=16.5 L=16.5
* output snubber, lossy above 10 GHz where the drawn drain to source
* capacitance of M4 gives the output a negative resistance
XRsn d2 sn vss sky130_fd_pr__res_high_po W=5.73 L=1.8
XCsn sn rail sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* supply choke and decoupling, about 65 pF undamped
* The decoupling returns through its own bond, so the pad of vss_dec moves
* with the ripple current. The choke keeps that current small. At 8 nH it
* holds the tank ripple far enough under the deep n-well path of a copy
* with conventional ties, for 51 mV of DC drop in its loss.
Xchoke vdd rail zinwa_coil l=8n
XCdec1 rail vss_dec sky130_fd_pr__cap_mim_m3_1 W=90 L=90
XCdec2 rail vss_dec sky130_fd_pr__cap_mim_m3_1 W=90 L=90
XCdec3 rail vss_dec sky130_fd_pr__cap_mim_m3_1 W=90 L=90
XCdec4 rail vss_dec sky130_fd_pr__cap_mim_m3_1 W=90 L=90
.ends zinwa_passives
