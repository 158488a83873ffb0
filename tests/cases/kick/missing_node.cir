Damped ring on another node

* supply ringing from the 10 ns kick
Bring supply 0 v = 1.8 + u(time - 10n)*5m*exp(-(time - 10n)/10n)*sin(2*pi*1e9*(time - 10n))
Rload supply 0 1k

* kick of the bench, taken by the ideal source
Ikick 0 supply pulse(0 1m 10n 100p 100p 1n 1)

.control
* hold the step to 5 ps
tran 5p 70n 0 5p
.endc

.include ../../../benches/measure_ringdown.spice
.end
