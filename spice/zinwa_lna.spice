* ZINWA low-noise amplifier

.include zinwa_welldiodes.spice
.include zinwa_core.spice
.include zinwa_mode.spice
.include zinwa_passives.spice

* The core's en is the internal enable, which the mode cell drives
.subckt zinwa_lna rf_in rf_out en bypass iref vdd vss_in vss vss_dec
Xcore g1 s1 d1 g2 d2 enint iref rail vss pad_in pw1 dnw1 pw2 dnw2 pwq dnwq cas1 cas2 zinwa_core
Xwells pw1 dnw1 pw2 dnw2 pwq dnwq vss zinwa_welldiodes
Xmode rf_in rf_out g1 s1 d2 en bypass iref cas1 cas2 enint rail vss zinwa_mode
Xpassives rf_in g1 s1 d1 d1 g2 d2 rf_out vdd rail vss vss_in vss_dec pad_in zinwa_passives
.ends zinwa_lna
