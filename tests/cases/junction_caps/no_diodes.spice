* no junctions at all
.subckt diodes pw1 dnw1 vss
.ends diodes
