* Well potentials, stage currents, gmin check and preset

* The bench forces each p-well (xdut.pw1, xdut.pw2) from Vforce1 and Vforce2
* through 1 H and Rforce1 and Rforce2, which read 1e15 ohm while a well is free.
* Vhold keeps en high for the operating points and is set to 0 for the
* start-up transient, in which en rises at 0.5 us. It sets the variable
* junctions, the junction count of each well pair. The stage currents are read
* in the loads Xld1, XRd1 and Xld2 of the amplifier, which the bench must
* place as xdut.
.control
* A failed .op must stop the run, not fall back on a transient operating point
optran 1 1 1 0 10u 0
option gmin=1e-17

* settle the free wells
set startplot = $curplot
op
set firstop = $curplot
strcmp same_first $firstop $startplot
let vpw1 = v(xdut.pw1)
let vdnw1 = v(xdut.dnw1)
let vpw2 = v(xdut.pw2)
let vdnw2 = v(xdut.dnw2)
print vpw1 vdnw1 vpw2 vdnw2
set vop1 = "$&vpw1"
set vop2 = "$&vpw2"
set supply = "$&v(enstep)"

* take each stage current from its loads
* The kit builds res_high_po as a subcircuit, so the Rd1 current is read in its
* head resistor, which runs from d1 towards vdd.
let stage1_current = i(l.xdut.xpassives.xld1.l1) - @r.xdut.xpassives.xrd1.rhead[i]
let stage2_current = i(l.xdut.xpassives.xld2.l1)
set stage1 = "$&stage1_current"
set stage2 = "$&stage2_current"
strcmp found_stage1 "x$stage1" "x"
strcmp found_stage2 "x$stage2" "x"
let stage1_valid = ($same_first ne 0) & ($found_stage1 ne 0)
let stage2_valid = ($same_first ne 0) & ($found_stage2 ne 0)
if stage1_valid
  let stage1_ma = 1e3 * stage1_current
  print stage1_ma
else
  echo "Error: stage1_ma needs the .op and the currents of Ld1 and Rd1"
end
if stage2_valid
  let stage2_ma = 1e3 * stage2_current
  print stage2_ma
else
  echo "Error: stage2_ma needs the .op and the current of Ld2"
end

* rerun at a tenth of gmin
option gmin=1e-18
op
strcmp same_rerun $curplot $firstop
* Read the first wells from their own plot, because "$&" rounds to six digits,
* which is about 1 uV and larger than the move at tt.
set vpw1_suffix = ".vpw1"
set vpw2_suffix = ".vpw2"
let shift1 = abs(v(xdut.pw1) - $firstop$vpw1_suffix)
let shift2 = abs(v(xdut.pw2) - $firstop$vpw2_suffix)
let gmin_shift_mv = 1e3 * max(shift1, shift2)
set gmin_shift = "$&gmin_shift_mv"
option gmin=1e-17

* free S21
op
ac lin 1 2.44e9 2.44e9
set freeplot = $curplot
let s21_op_db = db(2*v(rf_out))
print s21_op_db
set s21free = "$&s21_op_db"

* sweep each forced well 20 mV either side of its .op
alter rforce1 = 1
let low = $vop1 - 0.02
let high = $vop1 + 0.02
dc vforce1 $&low $&high 0.002
let slope1 = deriv(-i(vforce1))
let slope_pw1 = -1
meas dc slope_pw1 find slope1 at=$vop1
set slope1 = "$&slope_pw1"
alter rforce1 = 1e15
alter rforce2 = 1
let low = $vop2 - 0.02
let high = $vop2 + 0.02
dc vforce2 $&low $&high 0.002
let slope2 = deriv(-i(vforce2))
let slope_pw2 = -1
meas dc slope_pw2 find slope2 at=$vop2
set slope2 = "$&slope_pw2"
alter rforce2 = 1e15

* forced run at the .op potentials
alter vforce1 = $vop1
alter vforce2 = $vop2
alter rforce1 = 1
alter rforce2 = 1
op
ac lin 1 2.44e9 2.44e9
set forcedplot = $curplot
let s21_forced_op_db = db(2*v(rf_out))
let forcing_error_db = abs(s21_forced_op_db - $s21free)
print s21_forced_op_db
set forcing_error = "$&forcing_error_db"
alter rforce1 = 1e15
alter rforce2 = 1e15

* find the well potentials 100 ns after the switch opens
alter vhold = 0
tran 5n 3u 0 20n
let release = -1
meas tran release when v(xdut.xcore.preset)=0.9 fall=1
let after = release + 100n
meas tran vpw1_release find v(xdut.pw1) at=$&after
meas tran vdnw1_release find v(xdut.dnw1) at=$&after
meas tran vpw2_release find v(xdut.pw2) at=$&after
meas tran vdnw2_release find v(xdut.dnw2) at=$&after
let release_us = 1e6 * (release - 0.5u)
print release_us
set released = "$&release"
set vrel1 = "$&vpw1_release"
set vrel2 = "$&vpw2_release"
strcmp found1 "x$vrel1" "x"
strcmp found2 "x$vrel2" "x"
alter vhold = $supply

* forced run at the release potentials
alter vforce1 = $vrel1
alter vforce2 = $vrel2
alter rforce1 = 1
alter rforce2 = 1
op
ac lin 1 2.44e9 2.44e9
let s21_release_db = db(2*v(rf_out))
let s21_shift_db = abs(s21_release_db - $s21free)

* A failed analysis leaves the last plot in place, so each S21 must come from
* a plot of its own.
strcmp same_free $freeplot $forcedplot
strcmp same_release $curplot $forcedplot
let valid = ($same_rerun ne 0) & ($same_free ne 0) & ($same_release ne 0) & ($released gt 0.5u) & ($found1 ne 0) & ($found2 ne 0) & ($slope1 gt 0) & ($slope2 gt 0)
if valid
  let gmin_ratio = max(1e-17 * $junctions / $slope1, 1e-17 * $junctions / $slope2)
  let gmin_shift_mv = $gmin_shift
  let forcing_error_db = $forcing_error
  print gmin_shift_mv gmin_ratio forcing_error_db s21_release_db s21_shift_db
else
  echo "Error: wells needs every analysis to run, a release after enable and a rising well current in both sweeps"
end

* compare the released wells with the .op
let preset_valid = ($same_first ne 0) & ($released gt 0.5u) & ($found1 ne 0) & ($found2 ne 0)
if preset_valid
  let preset_error_mv = 1e3 * max(abs($vrel1 - ($vop1)), abs($vrel2 - ($vop2)))
  print preset_error_mv
else
  echo "Error: preset_error_mv needs the .op, the start-up transient, a release after enable and both released wells"
end
.endc
