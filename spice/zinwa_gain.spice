* ZINWA second stage

.subckt zinwa_gain g d cas pw vss
* common source at 1.15 mA
XM3 x g vss pw sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=34.8 as=34.8 pd=133.9 ps=133.9
* common gate
XM4 d cas x pw sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=34.8 as=34.8 pd=133.9 ps=133.9

.ends zinwa_gain
