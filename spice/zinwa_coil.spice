* ZINWA lumped coil

.subckt zinwa_coil a b l=1n
* series loss for Q = 12 at 2.44 GHz
L1 a mid {l}
R1 mid b {6.283185307*2.44e9*l/12}
.ends zinwa_coil
