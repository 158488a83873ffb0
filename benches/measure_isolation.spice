* Supply transfer of the floating and tied copies

* The bench leaves the ripple run as the current plot, and names in
* stability the plot that holds floating_mu_min and tied_mu_min.
.control
* take the transfer from the board supply to each output
let floating_transfer = db(v(rf_out) / v(board))
let tied_transfer = db(v(conv_out) / v(board))
meas ac floating_supply_db find floating_transfer at=2.44e9
meas ac tied_supply_db find tied_transfer at=2.44e9

* refuse a transfer from a copy that is not stable
let stable = 0
if $?stability
  let stable = ({$stability}.floating_mu_min ge 1) & ({$stability}.tied_mu_min ge 1)
end
if stable
  let isolation_gain_db = tied_supply_db - floating_supply_db
  print isolation_gain_db
else
  echo "Error: a copy with mu under 1 gives no supply transfer"
end
.endc
