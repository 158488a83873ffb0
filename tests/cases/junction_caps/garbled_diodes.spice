* a junction without its perimeter
.subckt diodes pw1 dnw1 vss
XDpw1 pw1 dnw1 sky130_fd_pr__model__parasitic__diode_pw2dn area=700
.ends diodes
