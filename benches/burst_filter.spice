* Burst high-pass at both ports

* second-order Butterworth at 1 GHz, so that bias steps of a few mV over tens
* of ns do not count as a burst
Eburst_in burst_in_drive 0 rf_in 0 1
Cburst_in burst_in_drive burst_in 2.25p
Lburst_in burst_in 0 11.25n
Rburst_in burst_in 0 50
Eburst_out burst_out_drive 0 rf_out 0 1
Cburst_out burst_out_drive burst_out 2.25p
Lburst_out burst_out 0 11.25n
Rburst_out burst_out 0 50
