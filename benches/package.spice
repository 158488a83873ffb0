ZINWA in a package

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply with ripple, through the supply bond
Vsupply board 0 dc {vdd} ac 1
Lfeed board feed 1n
Rfeed feed vdd 0.5

* ground bonds of vss and vss_dec
* vss_in carries its own bond inside zinwa_lna, in series with Ls. The bond
* inductances are parameters, so that a record can sweep them.
.param bond_vss = 0.5n
.param bond_dec = 0.5n
Lbond_vss vss node_vss {bond_vss}
Rbond_vss node_vss 0 0.5
Lbond_dec vss_dec node_dec {bond_dec}
Rbond_dec node_dec 0 0.5

* reference sink and enable on the board ground
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k

* ports on the board ground
V1 e1 0 dc 0 ac 0
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50

Xdut rf_in rf_out en 0 iref vdd 0 vss vss_dec zinwa_lna

.control
set num_threads=1
save e1 e2 rf_in rf_out board v1#branch v2#branch
op

* ripple on the board supply, then port 1 with the supply quiet
ac lin 5 2.42e9 2.46e9
alter @vsupply[acmag] = 0
alter @v1[acmag] = 1
ac lin 5 2.42e9 2.46e9
.endc

.include measure_rejection.spice

.control
let rejection_db = vdd_rejection_db
print rejection_db

* drive each port in turn, over the whole range and over the band
ac dec 50 10meg 20g
set forward = $curplot
ac lin 31 2.3e9 2.6e9
set forward_band = $curplot
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac dec 50 10meg 20g
set reverse = $curplot
ac lin 31 2.3e9 2.6e9
set reverse_band = $curplot
.endc

.include measure_mu.spice
.include measure_band.spice

.control
* move the vss_in bond by 0.2 nH either way, port 1 driven
alter @v2[acmag] = 0
alter @v1[acmag] = 1
alter @l.xdut.xpassives.lbond_in[inductance] = 0.3n
ac lin 31 2.3e9 2.6e9
set short_bond = $curplot
alter @l.xdut.xpassives.lbond_in[inductance] = 0.7n
ac lin 31 2.3e9 2.6e9
set long_bond = $curplot
.endc

.include measure_tolerance.spice
.end
