* Forced-well current sweeps

* The bench forces each p-well (xdut.pw1, xdut.pw2) from Vforce1 and Vforce2
* through Rforce1 and Rforce2, which read 1e15 ohm while a well is free.
* Then it forces both wells at 0, 0.3 and 0.6 V and reads S21 at each.
.control
optran 1 1 1 0 10u 0

* sweep the input stage well with the other one free
alter rforce1 = 1
alter rforce2 = 1e15
dc vforce1 0 0.7 0.01
* Current into the well network, in nA, positive where leakage wins
let current1 = -i(vforce1) * 1e9
meas dc pw1_na_at_0mv find current1 at=0
meas dc pw1_na_at_100mv find current1 at=0.1
meas dc pw1_na_at_200mv find current1 at=0.2
meas dc pw1_na_at_300mv find current1 at=0.3
meas dc pw1_na_at_400mv find current1 at=0.4
meas dc pw1_na_at_500mv find current1 at=0.5
meas dc pw1_na_at_600mv find current1 at=0.6
meas dc pw1_na_at_700mv find current1 at=0.7

* sweep the second stage well
alter rforce1 = 1e15
alter rforce2 = 1

* A new name for each sweep, so that a failed sweep cannot reuse the first one
dc vforce2 0 0.7 0.01
let current2 = -i(vforce2) * 1e9
meas dc pw2_na_at_0mv find current2 at=0
meas dc pw2_na_at_100mv find current2 at=0.1
meas dc pw2_na_at_200mv find current2 at=0.2
meas dc pw2_na_at_300mv find current2 at=0.3
meas dc pw2_na_at_400mv find current2 at=0.4
meas dc pw2_na_at_500mv find current2 at=0.5
meas dc pw2_na_at_600mv find current2 at=0.6
meas dc pw2_na_at_700mv find current2 at=0.7

* S21 at 2.44 GHz with both wells forced together
* The forcing choke leaves each well free at RF, so only its DC potential
* moves. V1 drives e1 behind 50 ohm to rf_in. Each level checks first that
* both wells sit where they are forced.
alter rforce1 = 1
alter rforce2 = 1
alter @vforce1[dc] = 0
alter @vforce2[dc] = 0
op
if (abs(v(xdut.pw1) - 0) lt 1e-3) & (abs(v(xdut.pw2) - 0) lt 1e-3)
  ac lin 3 2.43e9 2.45e9
  let gain_at_0mv = db(2*v(rf_out)/v(e1))
  meas ac s21_db_at_0mv find gain_at_0mv at=2.44e9
else
  echo "Error: S21 at 0 V needs both wells forced there"
end
alter @vforce1[dc] = 0.3
alter @vforce2[dc] = 0.3
op
if (abs(v(xdut.pw1) - 0.3) lt 1e-3) & (abs(v(xdut.pw2) - 0.3) lt 1e-3)
  ac lin 3 2.43e9 2.45e9
  let gain_at_300mv = db(2*v(rf_out)/v(e1))
  meas ac s21_db_at_300mv find gain_at_300mv at=2.44e9
else
  echo "Error: S21 at 0.3 V needs both wells forced there"
end
alter @vforce1[dc] = 0.6
alter @vforce2[dc] = 0.6
op
if (abs(v(xdut.pw1) - 0.6) lt 1e-3) & (abs(v(xdut.pw2) - 0.6) lt 1e-3)
  ac lin 3 2.43e9 2.45e9
  let gain_at_600mv = db(2*v(rf_out)/v(e1))
  meas ac s21_db_at_600mv find gain_at_600mv at=2.44e9
else
  echo "Error: S21 at 0.6 V needs both wells forced there"
end
.endc
