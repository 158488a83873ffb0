* two tubs extracted with their well capacitors
.subckt core pw1 dnw1 pw2 dnw2 vss
XM0 d g vss pw1 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
Cw0 dnw1 pw1 1.5e-13
Cw1 vss dnw1 1e-13
Cw2 pw2 dnw2 2e-13
Cw3 dnw2 vss 3e-13
Cw4 pw1 vss 1e-14
Cw5 pw1 pw2 1e-15
Cw6 pw1 dnw1 5e-14
.ends core
