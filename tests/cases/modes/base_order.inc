* iref, en, bypass and bypass again, each 30 us after the last

* Amplify starts at 60 us, once bias-good is high, and again at 120 us.
Ven en 0 pwl(0 0 60u 0 60.001u 1.8)
Vbypass bypass 0 pwl(0 0 90u 0 90.001u 1.8 120u 1.8 120.001u 0)
Iref irefsink 0 pwl(0 0 10u 0 10.1u 50u)

.control
compose mode_edges values 10u 60u 90u 120u
let mode_end = 150u
.endc
