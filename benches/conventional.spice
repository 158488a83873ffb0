ZINWA supply transfer against conventional well ties

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply with ripple, one feed per copy
Vsupply board 0 dc {vdd} ac 1
Lfeed board feed 1n
Rfeed feed vdd 0.5
Lconv_feed board conv_feed 1n
Rconv_feed conv_feed conv_vdd 0.5

* ground bonds per copy, as in the package bench
Lbond_vss vss bond_vss 0.5n
Rbond_vss bond_vss 0 0.5
Lbond_dec vss_dec bond_dec 0.5n
Rbond_dec bond_dec 0 0.5
Lconv_bond_vss conv_vss conv_bond_vss 0.5n
Rconv_bond_vss conv_bond_vss 0 0.5
Lconv_bond_dec conv_dec conv_bond_dec 0.5n
Rconv_bond_dec conv_bond_dec 0 0.5

* reference sinks and enable on the board ground
Iref iref 0 50u
Iconv_ref conv_iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k
Rconv_en enpin conv_en 1k

* ports on the board ground, quiet for the ripple run
V1 e1 0 dc 0 ac 0
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50
Vconv1 conv_e1 0 dc 0 ac 0
Rconv1 conv_e1 conv_in 50
Vconv2 conv_e2 0 dc 0 ac 0
Rconv2 conv_e2 conv_out 50

Xdut rf_in rf_out en 0 iref vdd 0 vss vss_dec zinwa_lna
Xconv conv_in conv_out conv_en 0 conv_iref conv_vdd 0 conv_vss conv_dec zinwa_lna

* p-well taps to each stage's ground pad, 200 ohm each as an estimate
* Stage 1 returns through the vss_in pad, between Ls and its bond.
Rtap1 xconv.pw1 xconv.pad_in 200
Rtap2 xconv.pw2 conv_vss 200

* deep n-wells on the copy's vdd pad
* Rfloat stays in this copy as a 30 kohm load between the rails.
Vtie1 conv_vdd xconv.dnw1 0
Vtie2 conv_vdd xconv.dnw2 0

.control
* remove the well diode series resistance of the tied copy too
altermod @xconv.xwells.xdpw1:diodeint[rs]=0
altermod @xconv.xwells.xdpw2:diodeint[rs]=0
altermod @xconv.xwells.xdsub1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs]=0
altermod @xconv.xwells.xdsub2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs]=0
altermod @xconv.xwells.xdpwq:diodeint[rs]=0
altermod @xconv.xwells.xdsubq:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs]=0
.endc

.control
set num_threads=1
save e1 e2 rf_in rf_out conv_e1 conv_e2 conv_in conv_out board v1#branch v2#branch vconv1#branch vconv2#branch
op

* drive port 1 of both copies, then port 2, with the supply quiet
alter @vsupply[acmag] = 0
alter @v1[acmag] = 1
alter @vconv1[acmag] = 1
ac dec 200 10meg 20g
set forward = $curplot
alter @v1[acmag] = 0
alter @vconv1[acmag] = 0
alter @v2[acmag] = 1
alter @vconv2[acmag] = 1
ac dec 200 10meg 20g
set reverse = $curplot
set stability = $curplot
.endc

.control
set mu_prefix = floating_
set mu_in = rf_in
set mu_out = rf_out
set mu_e1 = e1
set mu_e2 = e2
set mu_v1 = v1
set mu_v2 = v2
.endc
.include measure_mu.spice

.control
set mu_prefix = tied_
set mu_in = conv_in
set mu_out = conv_out
set mu_e1 = conv_e1
set mu_e2 = conv_e2
set mu_v1 = vconv1
set mu_v2 = vconv2
.endc
.include measure_mu.spice

.control
* put ripple on the board supply with every port quiet
alter @v2[acmag] = 0
alter @vconv2[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 5 2.42e9 2.46e9
.endc

.include measure_isolation.spice
.end
