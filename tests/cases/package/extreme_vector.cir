Least over a name that holds a whole sweep, not a figure

V1 a 0 dc 1 ac 1
R1 a 0 1

.control
ac lin 5 1e6 2e6
let first = 1.02
let sweep = real(frequency)
set extreme_kind = least
set extreme_names = ( first sweep )
set extreme_name = least_value
.endc

.include ../../../benches/measure_extreme.spice
.end
