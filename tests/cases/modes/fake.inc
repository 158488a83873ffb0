* Behavioural amplifier with the probes of zinwa_lna

* The pins decode as in the mode cell. Bias-good rises 40 us after iref
* crosses 25 uA and falls within about 0.1 us, the stages draw 3 mA and
* 1.2 mA through a lag of tau_us microseconds, and the supply draws 1 nA,
* 0.3 mA with iref on, and the stage currents. Vfault at 1 V closes the
* switch with iref off. Vtone_in and Vtone_out set the tone at each port.

Vsupply vdd 0 1.8
Rref vdd iref 1k
Viref iref irefsink 0
Vtau tau_us 0 pwl(0 1 1 1)
Vfault fault 0 0
Vtone_in tone_in 0 0
Vtone_out tone_out 0 0

* decode the pins
Biref_on iref_on 0 v = i(viref) > 25u ? 1 : 0
Ben_high en_high 0 v = v(en) > 0.9 ? 1 : 0
Bbypass_high bypass_high 0 v = v(bypass) > 0.9 ? 1 : 0

* delay bias-good
Bbias 0 bias i = v(iref_on) > 0.5 ? (1 - v(bias))/57.7078 : -v(bias)/0.1
Cbias bias 0 1u
Rbias bias 0 1g
Bgood good 0 v = v(bias) > 0.5 ? 1 : 0

* drive the internal enable, the stages and the switch
Benable enable 0 v = 1.8*v(en_high)*(1 - v(bypass_high))*v(good)
Btarget target 0 v = 3*v(enable)/1.8
Blag 0 lag i = (v(target) - v(lag))/v(tau_us)
Clag lag 0 1u
Rlag lag 0 1g
Bswitch switch 0 v = 1.8*v(en_high)*v(bypass_high)*max(v(iref_on), v(fault))
Bload vdd 0 i = 1n + 0.3m*v(iref_on) + 1.4m*v(lag)

* gated tones at both ports, 30 to 80 ns into each window run
.func tone(start) {sin(2*pi*2.44e9*(time - start))*max(min(min((time - start)/5n, (start + 50n - time)/5n), 1), 0)}
Bin rf_in 0 v = v(tone_in)*tone(30n)
Bout rf_out 0 v = v(tone_out)*tone(30n)

Xdut enable switch lag fake_lna

.subckt fake_lna enable switch lag
Benint enint 0 v = v(enable)
Xmode switch fake_mode
Xpassives lag fake_passives
.ends fake_lna

.subckt fake_mode switch
Bsw sw 0 v = v(switch)
.ends fake_mode

.subckt fake_passives lag
Xld1 lag fake_coil scale=1m
Xld2 lag fake_coil scale=0.4m
.ends fake_passives

.subckt fake_coil lag scale=1m
Bdrive 0 a i = {scale}*v(lag)
L1 a 0 1n
.ends fake_coil
