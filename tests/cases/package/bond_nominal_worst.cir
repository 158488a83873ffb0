Bond tank into a pad, nominal bond worst

* ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50

* bond tank in series with port 1, tuned to 2.46 GHz at 0.5 nH
Lbond rf_in pad_in 0.5n
Cbond rf_in pad_in 8.371p
Rbond rf_in pad_in 100

* T pad
Ra pad_in mid 10
Rb mid 0 100
Rc mid rf_out 30

.control
* sweep port 1 with the nominal, short and long bond
ac lin 31 2.3e9 2.6e9
set forward_band = $curplot
alter @lbond[inductance] = 0.42n
ac lin 31 2.3e9 2.6e9
set short_bond = $curplot
alter @lbond[inductance] = 0.55n
ac lin 31 2.3e9 2.6e9
set long_bond = $curplot
.endc

.include ../../../benches/measure_tolerance.spice
.end
