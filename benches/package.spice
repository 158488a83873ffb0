ZINWA in a package

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

.include board.spice

* ports on the board side of the RF bonds
V1 e1 0 dc 0 ac 0
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50

.control
set num_threads=1
save e1 e2 rf_in rf_out board v1#branch v2#branch
op

* ripple on the board supply, then port 1 with the supply quiet
alter @vsupply[acmag] = 1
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
ac dec 200 10meg 20g
set forward = $curplot
ac lin 31 2.3e9 2.6e9
set forward_band = $curplot
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac dec 200 10meg 20g
set reverse = $curplot
ac lin 31 2.3e9 2.6e9
set reverse_band = $curplot
set nominal_reverse = $reverse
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
alter @l.xdut.xpassives.lbond_in[inductance] = 0.5n
set nominal_long = $long_bond
.endc

.include measure_tolerance.spice

.control
* RF bonds of 0.4 nH, each port over the whole range, then the vss_in bond
alter @lbond_in[inductance] = 0.4n
alter @lbond_out[inductance] = 0.4n
ac dec 200 10meg 20g
set forward = $curplot
ac lin 31 2.3e9 2.6e9
set forward_band = $curplot
alter @l.xdut.xpassives.lbond_in[inductance] = 0.3n
ac lin 31 2.3e9 2.6e9
set short_bond = $curplot
alter @l.xdut.xpassives.lbond_in[inductance] = 0.7n
ac lin 31 2.3e9 2.6e9
set long_bond = $curplot
alter @l.xdut.xpassives.lbond_in[inductance] = 0.5n
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac dec 200 10meg 20g
set reverse = $curplot
set mu_prefix = short_rf_
set mu_in = rf_in
set mu_out = rf_out
set mu_e1 = e1
set mu_e2 = e2
set mu_v1 = v1
set mu_v2 = v2
set tolerance_prefix = short_rf_
set short_reverse = $reverse
set short_long = $long_bond
setplot $long_bond
.endc

.include measure_tolerance.spice
.include measure_mu.spice

.control
* RF bonds of 1.0 nH, the same runs
alter @lbond_in[inductance] = 1.0n
alter @lbond_out[inductance] = 1.0n
alter @v2[acmag] = 0
alter @v1[acmag] = 1
ac dec 200 10meg 20g
set forward = $curplot
ac lin 31 2.3e9 2.6e9
set forward_band = $curplot
alter @l.xdut.xpassives.lbond_in[inductance] = 0.3n
ac lin 31 2.3e9 2.6e9
set short_bond = $curplot
alter @l.xdut.xpassives.lbond_in[inductance] = 0.7n
ac lin 31 2.3e9 2.6e9
set long_bond = $curplot
alter @l.xdut.xpassives.lbond_in[inductance] = 0.5n
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac dec 200 10meg 20g
set reverse = $curplot
set mu_prefix = long_rf_
set tolerance_prefix = long_rf_
set long_reverse = $reverse
set long_long = $long_bond
setplot $long_bond
.endc

.include measure_tolerance.spice
.include measure_mu.spice

.control
* worst over the RF bonds, each figure named with the plot that holds it
set extreme_kind = least
set extreme_names = ( {$nominal_reverse}.mu_min {$short_reverse}.short_rf_mu_min {$long_reverse}.long_rf_mu_min )
set extreme_name = mu_board_min
.endc

.include measure_extreme.spice

.control
set extreme_kind = greatest
set extreme_names = ( {$nominal_long}.s11_bond_max_db {$short_long}.short_rf_s11_bond_max_db {$long_long}.long_rf_s11_bond_max_db )
set extreme_name = s11_board_max_db
.endc

.include measure_extreme.spice
.end
