* Supply rejection from the ripple and signal runs

.control
* take the transfer from the board supply to the output
setplot ac1
let supply_transfer = db(v(rf_out) / v(board))
meas ac supply_db find supply_transfer at=2.44e9

* take S21 from the port 1 run
setplot ac2
let port_gain = db(2 * v(rf_out) / v(e1))
meas ac s21_db find port_gain at=2.44e9

* subtract by plot name, so that a missing run cannot fall back on the other
let vdd_rejection_db = ac2.s21_db - ac1.supply_db
print vdd_rejection_db
.endc
