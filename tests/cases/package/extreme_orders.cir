Least and greatest of three figures in three plots, in both orders

V1 a 0 dc 1 ac 1
R1 a 0 1

.control
* one figure in each plot
ac lin 2 1e6 2e6
let first = 1.02
set first_plot = $curplot
ac lin 2 1e6 2e6
let second = 0.97
set second_plot = $curplot
ac lin 2 1e6 2e6
let third = -8.5
set third_plot = $curplot

set extreme_kind = least
set extreme_names = ( {$first_plot}.first {$second_plot}.second {$third_plot}.third )
set extreme_name = least_forward
.endc

.include ../../../benches/measure_extreme.spice

.control
set extreme_kind = least
set extreme_names = ( {$third_plot}.third {$second_plot}.second {$first_plot}.first )
set extreme_name = least_reverse
.endc

.include ../../../benches/measure_extreme.spice

.control
set extreme_kind = greatest
set extreme_names = ( {$first_plot}.first {$second_plot}.second )
set extreme_name = greatest_forward
.endc

.include ../../../benches/measure_extreme.spice

.control
set extreme_kind = greatest
set extreme_names = ( {$second_plot}.second {$first_plot}.first )
set extreme_name = greatest_reverse
.endc

.include ../../../benches/measure_extreme.spice
.end
