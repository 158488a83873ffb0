Damped ring on a named output node, tau 10 ns

* output ringing from the 10 ns kick, about no DC level
Bring out 0 v = u(time - 10n)*5m*exp(-(time - 10n)/10n)*sin(2*pi*1e9*(time - 10n))
Rload out 0 1k

* kick of the bench, taken by the ideal source
Ikick 0 out pulse(0 1m 10n 100p 100p 1n 1)

.control
* hold the step to 5 ps
tran 5p 70n 0 5p
set ringdown_node = out
.endc

.include ../../../benches/measure_ringdown.spice
.end
