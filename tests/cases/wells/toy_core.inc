* Stand-in core with the preset timer and switches

.subckt toy_core en pw1 dnw1 pw2 dnw2 vpre1 vpre2
Rtimer en timer 1meg
Ctimer timer 0 1p
Bpreset preset 0 v = v(timer) < 0.9 ? 1.8 : 0
Vpre1 vpre1 0 {preset1}
Vpre2 vpre2 0 {preset2}
Sswitch1 pw1 vpre1 preset 0 switch
Sswitch2 pw2 vpre2 preset 0 switch
.model switch sw vt=0.9 vh=0.01 ron=1 roff=1e15
.ends toy_core
