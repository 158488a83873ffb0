* a device that already has its fingers
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.15 nf=2
.ends
