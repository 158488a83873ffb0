* Two-tone intercept from a transient

* The bench drives two tones of -35 dBm available each at 2.44 and 2.45 GHz
* and leaves a transient of v(rf_out), into 50 ohm, that covers 200 to 300 ns.
* A bench that drives another level sets twotone_level to it in dBm.
.control
let tone_output = v(rf_out)
if $?twotone_level
  let tone_drive_dbm = $twotone_level
else
  let tone_drive_dbm = -35
end
.endc

.include measure_products.spice

.control
* output powers into 50 ohm, in dBm
let im3_low_dbm = 10*log10(product_low^2/100/1e-3)
let tone_low_dbm = 10*log10(tone_low^2/100/1e-3)
let tone_high_dbm = 10*log10(tone_high^2/100/1e-3)
let im3_high_dbm = 10*log10(product_high^2/100/1e-3)

* input intercept from the drive per tone, worse side
let iip3_low = tone_drive_dbm + (tone_low_dbm - im3_low_dbm)/2
let iip3_high = tone_drive_dbm + (tone_high_dbm - im3_high_dbm)/2

if products_valid
  let iip3_dbm = min(iip3_low, iip3_high)
  let gain_db = tone_low_dbm - tone_drive_dbm
  print tone_low_dbm tone_high_dbm im3_low_dbm im3_high_dbm gain_db iip3_dbm
else
  echo "Error: twotone needs v(rf_out) from 200 to 300 ns"
end
.endc
