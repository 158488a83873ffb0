Extreme of an unknown kind

V1 a 0 dc 1 ac 1
R1 a 0 1

.control
ac lin 2 1e6 2e6
let first = 1.02
let second = 0.97
set extreme_kind = largest
set extreme_names = ( first second )
set extreme_name = extreme_value
.endc

.include ../../../benches/measure_extreme.spice
.end
