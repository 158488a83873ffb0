* Amplifier split at the interstage for the model's block benches

* c1 is the near plate of the interstage capacitor. The stage 1 bench ties it
* to d1 as the amplifier does, and the stage 2 bench drives it alone.
.subckt zinwa_stages rf_in rf_out c1 d1 d2 en bypass iref vdd vss_in vss vss_dec
Xcore g1 s1 d1 g2 d2 enint iref rail vss pad_in pw1 dnw1 pw2 dnw2 pwq dnwq cas1 cas2 zinwa_core
Xmode rf_in rf_out g1 s1 d2 en bypass iref cas1 cas2 enint rail vss zinwa_mode
Xwells pw1 dnw1 pw2 dnw2 pwq dnwq vss zinwa_welldiodes
Xpassives rf_in g1 s1 d1 c1 g2 d2 rf_out vdd rail vss vss_in vss_dec pad_in zinwa_passives
.ends zinwa_stages
