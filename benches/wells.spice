ZINWA well potentials, gmin check and preset gain shift

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink, enable held high for the .op and rising at 0.5 us in the transient
Iref iref 0 50u
Ven enpin enstep pwl(0 0 0.5u 0 0.5001u {vdd})
Vhold enstep 0 {vdd}
Ren enpin en 1k

* ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
R2 rf_out 0 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.include well_forcing.spice

* Each point of the forced-well sweeps moves one well by 2 mV, and at ff_cold
* the free wells around it need more than the default 50 Newton steps to
* follow, so every point fell back on gmin stepping and one found no
* operating point. The tolerances are the default ones. The first point of
* each sweep solves its operating point afresh, and at ff_cold, once Ltie
* joined vss_dec to vss, it needed more than the default 100 Newton steps and
* then failed gmin and source stepping, so it has 500.
.option itl2=200 itl1=500

.control
set num_threads=1
* Each well pair carries 21 junctions: M1 or M3, M2 or M4, Mc, Mr, Mb and the
* four end dummies of Mc and Mr with two each, the start-up switch and pw2dn on
* the p-well, and ps2dn on the deep n-well. The merged extraction joins each
* pair of dummies into one device and has 17, so 21 bounds both netlists.
set junctions = 21
.endc

.include measure_wells.spice
.end
