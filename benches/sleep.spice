ZINWA wake from sleep and reference dropout

.include ../spice/zinwa_lna.spice
.include welldiodes_rs.spice

* board supply feed
Vsupply board 0 {vdd}
Lfeed board feed 1n
Rfeed feed vdd 0.5

* wake at 10 us, dropout from 300 us to 1.3 ms, each after the bias-good delay
* (up to about 155 us) and the enable timer
.param wake=10u drop=300u back=1300u

* reference sink and enable
* Ihold and Vhold put the final .op in amplify mode, and the measurement sets
* both to zero for the transient, which starts in sleep.
Iref iref 0 pwl(0 0 {wake} 0 {wake+100n} 50u {drop} 50u {drop+100n} 0 {back} 0 {back+100n} 50u)
Ihold iref 0 50u
Ven enpin enstep pwl(0 0 {wake} 0 {wake+1n} {vdd})
Vhold enstep 0 {vdd}
Ren enpin en 1k

* ports terminated
R1 rf_in 0 50
R2 rf_out 0 50

Xdut rf_in rf_out en 0 iref vdd 0 0 0 zinwa_lna

.control
set num_threads=1
save i(vsupply) v(xdut.pwq) v(xdut.pw1) v(xdut.pw2) v(xdut.xcore.preset) v(xdut.xmode.bg)

* The stacked nodes of the mirror and the decode float in sleep, and the .op
* fails at the cold corners below gmin=1e-14. The whole bench runs at that
* gmin, which moves the wells by about 50 mV at ff_cold and by under 1 mV
* elsewhere. Both the final .op and the transient see it.
option gmin=1e-14

* set the source times and the run
set wake_start = 10e-6
set drop_start = 300e-6
set drop_end = 1300e-6
set run_end = 1550e-6
set max_step = 1e-6
.endc

.include measure_wake.spice
.end
