* Supply transfer of the floating and tied copies

.control
* take the transfer from the board supply to each output
let floating_transfer = db(v(rf_out) / v(board))
let tied_transfer = db(v(conv_out) / v(board))
meas ac floating_supply_db find floating_transfer at=2.44e9
meas ac tied_supply_db find tied_transfer at=2.44e9

* subtract the floating copy from the tied copy
let isolation_gain_db = tied_supply_db - floating_supply_db
print isolation_gain_db
.endc
