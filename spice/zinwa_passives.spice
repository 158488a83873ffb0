* ZINWA top-level passives

.include zinwa_coil.spice

* c1 is the near plate of the interstage coupling capacitor. The amplifier
* ties it to d1, and the stage 2 block bench drives it alone. rail is the
* on-chip supply behind the choke, and it feeds the core too. pad_in is the
* chip side of the vss_in bond, where the core returns stage 1's cascode gate.
.subckt zinwa_passives rf_in g1 s1 d1 c1 g2 d2 rf_out vdd rail vss vss_in vss_dec pad_in lbond_in=0.5n

* input match
XCin rf_in a sky130_fd_pr__cap_mim_m3_1 W=54 L=54
Xlg a g1 zinwa_coil l=5.5n
* Ls is 1.6 nH in all: a 1.1 nH coil and the 0.5 nH bond of vss_in, with
* its 0.5 ohm loss. Ls and Lg centre the input on the RF bond and pad, so
* that S11 keeps -8 dB with the RF bond at 1.0 nH and the vss_in bond at
* 0.3 nH together.
Xls s1 pad_in zinwa_coil l=1.1n
Lbond_in pad_in bond_in {lbond_in}
Rbond_in bond_in vss_in 0.5

* stage 1 tank, tuned to the rail
Xld1 rail d1 zinwa_coil l=8n
XCt1 d1 rail sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* Rd1 about 200 ohm loads the tank to Q near 1.4. It gives stage 1 the gain
* that the loaded output match takes from stage 2, and keeps the drive into
* stage 2, whose expansion sets the intercept, within about 2 dB of before.
XRd1 d1 rail vss sky130_fd_pr__res_high_po W=5.73 L=2.25
XCc c1 g2 sky130_fd_pr__cap_mim_m3_1 W=31 L=31

* stage 2 tank and output match
* MIM moves by about 13% between the cap corners and the coil does not, so
* the match is kept broad rather than exact. A coil near 6 nH needs little
* shunt MIM beside Cout, and Rsh, about 580 ohm, takes the loaded Q from
* near 6 to 3, so S22 holds -12 dB behind a 0.7 nH bond at every corner,
* for about 2 dB of stage 2 gain. The tank returns to the rail, whose RF
* ground is the decoupling with the vss_dec tie below in its path, so 5.75 nH
* rather than 6 nH centres it with that tie.
Xld2 rail d2 zinwa_coil l=5.75n
XCt2 d2 rail sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XRsh d2 rail vss sky130_fd_pr__res_high_po W=5.73 L=9
XCout d2 rf_out sky130_fd_pr__cap_mim_m3_1 W=17 L=17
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
* vss_dec tie: 3 nH to vss on the chip. The stage 2 tank returns through the
* decoupling, so without it the vss_dec bond sets the output match (S22 -5 dB
* at ff_cold with a 5 nH bond). With it the tank's path to ground is this coil
* and the bond in parallel, and S22 holds -10 dB from 0.5 to 5 nH. At DC it
* joins the two ground pins through its 3.8 ohm loss.
Xtie vss_dec vss zinwa_coil l=3n
.ends zinwa_passives
