Exponential replica well, a supply current that never moves

* stand-in amplifier with the nets that the measurement reads
.subckt core vss
Vpreset preset vss pwl(0 1.8 51u 1.8 51.001u 0 200.1u 0 200.101u 1.8 446u 1.8 446.001u 0)
.ends core

.subckt mode vss
Vbg bg vss pwl(0 0 50u 0 50.001u 1.8 200.05u 1.8 200.051u 0 445u 0 445.001u 1.8)
.ends mode

.subckt lna iref vss
Xcore vss core
Xmode vss mode
* replica well rises to 0.5 V with tau 20 us, so it enters its band after 20 ln 5 us
Rsense iref vss 1k
Edrive drive vss iref vss -10
Rwell drive pwq 1k
Cwell pwq vss 20n
Vpw1 pw1 vss pwl(0 0.4 50u 0.4 50.5u 0.460 52u 0.460 53u 0.4 445u 0.4 445.5u 0.380 447u 0.380 448u 0.4)
Vpw2 pw2 vss pwl(0 0.35 50u 0.35 50.5u 0.360 52u 0.360 53u 0.35 445u 0.35 445.5u 0.320 447u 0.320 448u 0.35)
.ends lna

Xdut iref 0 lna

* supply draws 0.4 uA throughout
Vsupply board 0 1.8
Isupply board 0 dc 0.4u

* reference sink and enable as in the bench
Iref iref 0 pwl(0 0 10u 0 10.1u 50u 200u 50u 200.1u 0 400u 0 400.1u 50u)
Ihold iref 0 50u
Ven enpin enstep pwl(0 0 10u 0 10.001u 1.8)
Vhold enstep 0 1.8
Ren enpin en 1k
Rload en 0 1meg

.control
set num_threads=1
set wake_start = 10e-6
set drop_start = 200e-6
set drop_end = 400e-6
set run_end = 500e-6
set max_step = 1e-7
.endc

.include ../../../benches/measure_wake.spice
.end
