* a finger with an unreadable area
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=one pd=2 as=3 ps=4 w=5 l=0.15
.ends
