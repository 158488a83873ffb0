* Preset and gain after a return to amplify

* The bench includes well_forcing.spice, leaves the transient of the return as
* the current plot with v(xdut.pw1), v(xdut.pw2) and v(xdut.xcore.preset),
* and sets return_time to the edge that turns the stages back on. Its
* sources must give the enabled amplifier at time zero.
.control
set return_plot = $curplot

* find the wells 100 ns after the switch opens
let return_release = -1
meas tran return_release when v(xdut.xcore.preset)=0.9 fall=1 from=$return_time
let return_after = return_release + 100n
let return_pw1 = -1
let return_pw2 = -1
meas tran return_pw1 find v(xdut.pw1) at=$&return_after
meas tran return_pw2 find v(xdut.pw2) at=$&return_after
set return_released = "$&return_release"
set release1 = "$&return_pw1"
set release2 = "$&return_pw2"

* free wells at the .op
save v(rf_out) v(xdut.pw1) v(xdut.pw2)
op
set return_op = $curplot
let return_op1 = v(xdut.pw1)
let return_op2 = v(xdut.pw2)
set op1 = "$&return_op1"
set op2 = "$&return_op2"
ac lin 1 2.44e9 2.44e9
set return_free = $curplot
let s21_free_db = db(2*v(rf_out))
set s21free = "$&s21_free_db"

* forced run at the release potentials
alter vforce1 = $release1
alter vforce2 = $release2
alter rforce1 = 1
alter rforce2 = 1
op
ac lin 1 2.44e9 2.44e9
set return_forced = $curplot
let s21_return_db = db(2*v(rf_out))
alter rforce1 = 1e15
alter rforce2 = 1e15

* A failed analysis leaves the last plot in place, so each one must be new
strcmp same_op $return_op $return_plot
strcmp same_free $return_free $return_op
strcmp same_forced $return_forced $return_free
let return_valid = ($same_op ne 0) & ($same_free ne 0) & ($same_forced ne 0) & ($return_released gt $return_time) & ($release1 ge 0) & ($release2 ge 0)
if return_valid
  let return_shift_db = abs(s21_return_db - $s21free)
  let return_error_mv = 1e3 * max(abs($release1 - $op1), abs($release2 - $op2))
  let return_release_us = 1e6 * ($return_released - $return_time)
  print return_release_us return_shift_db return_error_mv
else
  echo "Error: the return needs a release after return_time, the wells after it and every analysis to run"
end
.endc
