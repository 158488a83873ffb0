* ZINWA input stage

.subckt zinwa_input g s d cas pw vss
* common source, 72 fingers of 5 um: gm near 45 mS at 3.4 mA in moderate inversion
XM1 x g s pw sky130_fd_pr__nfet_01v8 L=0.15 W=360 nf=72 ad=104.4 as=104.4 pd=401.8 ps=401.8
* common gate, half of M1, at twice the current density of its replica Mc1
XM2 d cas x pw sky130_fd_pr__nfet_01v8 L=0.15 W=180 nf=36 ad=52.2 as=52.2 pd=200.9 ps=200.9
* gate-source MIM, 0.2 pF, keeps the gate coil near 5 nH so that its loss stays small
XCex g s sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.ends zinwa_input
