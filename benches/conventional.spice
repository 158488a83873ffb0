ZINWA supply transfer against conventional well ties

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply with ripple, one feed per copy
Vsupply board 0 dc {vdd} ac 1
Lfeed board feed 1n
Rfeed feed vdd 0.5
Lconv_feed board conv_feed 1n
Rconv_feed conv_feed conv_vdd 0.5

* vss return per copy
Lreturn vss return 0.5n
Rreturn return 0 0.5
Lconv_return conv_vss conv_return 0.5n
Rconv_return conv_return 0 0.5

* reference sinks and enable
Iref iref 0 50u
Iconv_ref conv_iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k
Rconv_en enpin conv_en 1k

* terminated ports
R1 rf_in 0 50
R2 rf_out 0 50
Rconv_in conv_in 0 50
Rconv_out conv_out 0 50

Xdut rf_in rf_out en iref vdd vss zinwa_lna
Xconv conv_in conv_out conv_en conv_iref conv_vdd conv_vss zinwa_lna

* p-well taps to the copy's vss, 200 ohm each as an estimate
Rtap1 xconv.pw1 conv_vss 200
Rtap2 xconv.pw2 conv_vss 200

* deep n-wells on the copy's vdd
* Rfloat stays in this copy as a 30 kohm load between the rails.
Vtie1 conv_vdd xconv.dnw1 0
Vtie2 conv_vdd xconv.dnw2 0

.control
* remove the well diode series resistance of the tied copy too
altermod @xconv.xwells.xdpw1:diodeint[rs]=0
altermod @xconv.xwells.xdpw2:diodeint[rs]=0
altermod @xconv.xwells.xdsub1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs]=0
altermod @xconv.xwells.xdsub2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs]=0
altermod @xconv.xwells.xdpwq:diodeint[rs]=0
altermod @xconv.xwells.xdsubq:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs]=0
.endc

.control
set num_threads=1
op
ac lin 5 2.42e9 2.46e9
.endc

.include measure_isolation.spice
.end
