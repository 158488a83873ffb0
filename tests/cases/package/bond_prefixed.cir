Series bond into a pad, short bond worst, figures under a prefix

* ports
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
V2 e2 0 dc 0 ac 0
R2 e2 rf_out 50

* bond and its series capacitor, tuned to 2.44 GHz at 0.5 nH
Lbond rf_in tuned 0.5n
Cbond tuned pad_in 8.509p

* T pad
Ra pad_in mid 10
Rb mid 0 100
Rc mid rf_out 30

.control
* sweep port 1 with the nominal, short and long bond
ac lin 31 2.3e9 2.6e9
set forward_band = $curplot
alter @lbond[inductance] = 0.2n
ac lin 31 2.3e9 2.6e9
set short_bond = $curplot
alter @lbond[inductance] = 0.6n
ac lin 31 2.3e9 2.6e9
set long_bond = $curplot
set tolerance_prefix = rf_
.endc

.include ../../../benches/measure_tolerance.spice
.end
