* well junctions of two tubs
.subckt diodes pw1 dnw1 pw2 dnw2 vss
XDpw1 pw1 dnw1 sky130_fd_pr__model__parasitic__diode_pw2dn area=700 perim=170
XDsub1 vss dnw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1000 perim=180
XDpw2 pw2 dnw2 sky130_fd_pr__model__parasitic__diode_pw2dn area=400 perim=110
XDsub2 vss dnw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=120
.ends diodes
