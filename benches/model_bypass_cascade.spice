* Model bypass path between 50 ohm ports

* Reads the card zinwa_bypass_fit that the fit of scripts/model.tcl writes
V1 e1 0 dc 0 ac 1
R1 e1 rf_in 50
R2 rf_out 0 50
N1 rf_in rf_out zinwa_bypass_fit

.control
set num_threads=1
ac lin 3 2.40e9 2.48e9
let s21 = db(2*v(rf_out))
let value = s21[0]
echo "model_bypass_s21_low_db = $&value"
let value = s21[1]
echo "model_bypass_s21_db = $&value"
let value = s21[2]
echo "model_bypass_s21_high_db = $&value"
.endc
