Least of a single figure

V1 a 0 dc 1 ac 1
R1 a 0 1

.control
ac lin 2 1e6 2e6
let first = 1.02
set extreme_kind = least
set extreme_names = ( first )
set extreme_name = least_value
.endc

.include ../../../benches/measure_extreme.spice
.end
