ZINWA stability factor

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* reference sink and enable
Iref iref 0 50u
Ven enpin 0 {vdd}
Ren enpin en 1k

* ports, port 1 driven first
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.control
set num_threads=1
save e1 e2 rf_in rf_out v1#branch v2#branch

* Run two AC sweeps, not sp, because the port currents give 1 - |S11|^2 without cancellation.
* 200 points a decade resolve a dip of about 2% in frequency, as a resonance
* of the input's returns across the vss_in bond once made near 11.5 GHz.
ac dec 200 10meg 20g
set forward = $curplot
alter @v1[acmag]=0
alter @v2[acmag]=1
ac dec 200 10meg 20g
set reverse = $curplot
.endc

.include measure_mu.spice
.end
