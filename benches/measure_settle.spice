* Bias settling after enable

.control
* set the enable edge and the final reading
* A bench whose edge is not at 0.5 us sets settle_start to it in seconds.
if $?settle_start
  let enable_time = $settle_start
else
  let enable_time = 0.5u
end
let final_time = enable_time + 20u

* name the bias currents, supply current positive into the board
let stage1_current = i(l.xdut.xpassives.xld1.l1)
let stage2_current = i(l.xdut.xpassives.xld2.l1)
let supply_current = -i(vsupply)

* read each current 20 us after enable
meas tran stage1_final find stage1_current at=$&final_time
meas tran stage2_final find stage2_current at=$&final_time
meas tran supply_final find supply_current at=$&final_time

* A current may leave the 2% band above or below, so its distance outside
* the band is crossed instead of each edge. Every current starts at zero,
* so a current that never crosses after enable is an error.
let stage1_outside = abs(stage1_current - stage1_final) - 0.02*abs(stage1_final)
let stage2_outside = abs(stage2_current - stage2_final) - 0.02*abs(stage2_final)
let supply_outside = abs(supply_current - supply_final) - 0.02*abs(supply_final)
meas tran stage1_settled when stage1_outside=0 cross=last from=$&enable_time
meas tran stage2_settled when stage2_outside=0 cross=last from=$&enable_time
meas tran supply_settled when supply_outside=0 cross=last from=$&enable_time

* take the latest of the three
let settle_us = 1e6*(max(max(stage1_settled, stage2_settled), supply_settled) - enable_time)
let idd_ma = 1e3*supply_final
echo "settle_us = $&settle_us"
echo "idd_ma = $&idd_ma"
.endc
