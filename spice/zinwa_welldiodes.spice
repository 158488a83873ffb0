* ZINWA well junctions

.subckt zinwa_welldiodes pw1 dnw1 pw2 dnw2 vss
* input stage tub, estimated p-well 70 x 20 um inside a 76 x 26 um deep n-well
XDpw1 pw1 dnw1 sky130_fd_pr__model__parasitic__diode_pw2dn area=1400 perim=180
XDsub1 vss dnw1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1976 perim=204
* second stage tub, estimated p-well 40 x 20 um inside a 46 x 26 um deep n-well
XDpw2 pw2 dnw2 sky130_fd_pr__model__parasitic__diode_pw2dn area=800 perim=120
XDsub2 vss dnw2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1196 perim=144
.ends zinwa_welldiodes
