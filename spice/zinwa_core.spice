* ZINWA core

.include zinwa_input.spice
.include zinwa_gain.spice
.include zinwa_bias.spice
.include zinwa_well.spice

.subckt zinwa_core g1 s1 d1 g2 d2 en iref vdd vss vss_in pw1 dnw1 pw2 dnw2 pwq dnwq cas1 cas2
Xinput g1 s1 d1 cas1 pw1 vss zinwa_input
Xgain g2 d2 cas2 pw2 vss zinwa_gain
Xbias iref en vdd vss vss_in g1 g2 cas1 cas2 pw1 pw2 pwq dnwq preset vpre1 vpre2 zinwa_bias
Xwell1 pw1 dnw1 vpre1 preset vss zinwa_well
Xwell2 pw2 dnw2 vpre2 preset vss zinwa_well
.ends zinwa_core
