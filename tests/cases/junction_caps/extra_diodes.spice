* a third tub that the core does not have
.subckt diodes pw1 dnw1 pwq dnwq vss
XDpw1 pw1 dnw1 sky130_fd_pr__model__parasitic__diode_pw2dn area=700 perim=170
XDpwq pwq dnwq sky130_fd_pr__model__parasitic__diode_pw2dn area=200 perim=60
.ends diodes
