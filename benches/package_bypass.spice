ZINWA in a package, in bypass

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
save e1 e2 rf_in rf_out v1#branch v2#branch

* bypass at each RF bond, each port over the whole range
alter @ebypass[gain] = 1
alter @lbond_in[inductance] = 0.4n
alter @lbond_out[inductance] = 0.4n
alter @v2[acmag] = 0
alter @v1[acmag] = 1
ac dec 200 10meg 20g
set forward = $curplot
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac dec 200 10meg 20g
set reverse = $curplot
set mu_prefix = bypass_short_rf_
set mu_in = rf_in
set mu_out = rf_out
set mu_e1 = e1
set mu_e2 = e2
set mu_v1 = v1
set mu_v2 = v2
set bypass_short_reverse = $reverse
.endc

.include measure_mu.spice

.control
alter @lbond_in[inductance] = 0.7n
alter @lbond_out[inductance] = 0.7n
alter @v2[acmag] = 0
alter @v1[acmag] = 1
ac dec 200 10meg 20g
set forward = $curplot
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac dec 200 10meg 20g
set reverse = $curplot
set mu_prefix = bypass_
set bypass_nominal_reverse = $reverse
.endc

.include measure_mu.spice

.control
alter @lbond_in[inductance] = 1.0n
alter @lbond_out[inductance] = 1.0n
alter @v2[acmag] = 0
alter @v1[acmag] = 1
ac dec 200 10meg 20g
set forward = $curplot
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac dec 200 10meg 20g
set reverse = $curplot
set mu_prefix = bypass_long_rf_
set bypass_long_reverse = $reverse
.endc

.include measure_mu.spice

.control
* worst over the RF bonds, each figure named with the plot that holds it
set extreme_kind = least
set extreme_names = ( {$bypass_nominal_reverse}.bypass_mu_min {$bypass_short_reverse}.bypass_short_rf_mu_min {$bypass_long_reverse}.bypass_long_rf_mu_min )
set extreme_name = bypass_mu_board_min
.endc

.include measure_extreme.spice
.end
