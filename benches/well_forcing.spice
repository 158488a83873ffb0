* Well forcing paths

* Each p-well is forced through 1 H, which is open at 2.4 GHz, because a source
* on a well would also ground it at RF. The series resistor is switched between
* 1 ohm (forced) and 1e15 ohm (free) by alter.
Vforce1 force1 0 0
Lforce1 force1 choke1 1
Rforce1 choke1 xdut.pw1 1e15
Vforce2 force2 0 0
Lforce2 force2 choke2 1
Rforce2 choke2 xdut.pw2 1e15
