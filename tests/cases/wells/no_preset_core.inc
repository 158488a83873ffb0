* Stand-in core whose preset net is named otherwise

.subckt toy_core en pw1 dnw1 pw2 dnw2 vpre1 vpre2
Rtimer en timer 1meg
Ctimer timer 0 1p
Bhold hold 0 v = v(timer) < 0.9 ? 1.8 : 0
Vpre1 vpre1 0 0.5
Vpre2 vpre2 0 0.45
Sswitch1 pw1 vpre1 hold 0 switch
Sswitch2 pw2 vpre2 hold 0 switch
.model switch sw vt=0.9 vh=0.01 ron=1 roff=1e15
.ends toy_core
