Damped ring with the ringdown node named wrongly

* output ringing from the 10 ns kick
Bring out 0 v = u(time - 10n)*5m*exp(-(time - 10n)/10n)*sin(2*pi*1e9*(time - 10n))
Rload out 0 1k

.control
* hold the step to 5 ps
tran 5p 70n 0 5p
set ringdown_node = output
.endc

.include ../../../benches/measure_ringdown.spice
.end
