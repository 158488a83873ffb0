* two end dummies tied to the source net, one carrying the node's whole diffusion
.subckt cell s g b
X0 s s s b sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=60.03 ps=409.36 w=5 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X2 s s s b sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0 ps=0 w=5 l=0.15
.ends
