* Tone of 0.2 V at 2.44 GHz on a 1.8 V level

* harmonic sets an optional tone at 4.88 GHz, and stop the end of the run.
Vlevel level 0 dc 1.8
Vtone out level dc 0 sin(0 0.2 2.44e9 0)
Vharmonic drain out dc 0 sin(0 {harmonic} 4.88e9 0)
Rload drain 0 1k
