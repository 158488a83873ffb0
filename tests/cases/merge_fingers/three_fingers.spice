* three fingers of one device, the middle one flipped, and one other device
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=30 ps=40 w=5 l=0.15
Cw0 d g 1e-15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=100 pd=200 as=300 ps=400 w=5 l=0.15
X3 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
.ends
