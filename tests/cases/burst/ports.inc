* Gated tones at both ports

* Every tone is 2.44 GHz and 50 ns long, with 5 ns ramps at each end, because
* a hard start rings the high-pass about 4% above its steady peak. The rise
* tones start at 120 ns, the fall tones at 420 ns and the late tone at
* 300 ns. The step rises from 110 to 130 ns.
.param in_rise=0 out_rise=0 in_fall=0 out_fall=0 out_late=0 in_step=0
.func tone(start) {sin(2*pi*2.44e9*(time - start))*max(min(min((time - start)/5n, (start + 50n - time)/5n), 1), 0)}

Bin rf_in 0 v = {in_rise}*tone(120n) + {in_fall}*tone(420n) + {in_step}*min(max((time - 110n)/20n, 0), 1)
Bout rf_out 0 v = {out_rise}*tone(120n) + {out_fall}*tone(420n) + {out_late}*tone(300n)
