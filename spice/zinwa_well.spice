* ZINWA floating well network

.subckt zinwa_well pw dnw vpre preset vss
* Rfloat 30 kohm, 92 squares of 0.35 um res_high_po
XRfloat pw dnw vss sky130_fd_pr__res_high_po W=0.35 L=32.3
* start-up switch in the substrate, so its body is vss
XMsw pw preset vpre vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends zinwa_well
