* ZINWA mode decode and bias-good

.subckt zinwa_mode rf_in rf_out g1 s1 d2 en bypass iref cas1 cas2 enint vdd vss

* sense the mirror current against a weak pull-down
* One mirror unit (6.25 uA) holds ok high. The pull-down is two long devices
* in series, which sink about 1 to 3 uA over the corners, so ok falls within
* tens of nanoseconds once iref stops. Each device stops at L=18, because the
* kit's slow models give no operating point at L=20 with no drain voltage, and
* a single L=18 device nearly matches the mirror unit at ff_cold.
XMgp ok iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgn1 ok vdd gs vss sky130_fd_pr__nfet_01v8 L=18 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMgn2 gs vdd vss vss sky130_fd_pr__nfet_01v8 L=18 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wake-up delay
* A trickle sink charges a MOS capacitor from the rail, so bias-good rises
* about 100 to 150 us after iref starts, or after the supply stops rising if
* that is later, and so later than the replica well settles at every corner.
* The capacitor sits between dn and the rail, so a discharged capacitor holds
* dn at the rail, which reads as not ready: at power-up dn rises with the
* supply. The delay node falls to vss when it expires, the way that gmin
* pulls it, so the operating point of the free wells sees a node held at vss
* and not one that a trickle must hold up. When iref stops, ok falls and the
* reset device discharges the capacitor, so that bias-good falls within
* about 0.2 us. The trickle's gate bias is a 1.5 uA unit into a diode, 3 um
* for 1 um, so that the 15 um trickle sinks about 45 nA at tt and stops with
* iref.
XMnbp nb iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbn nb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdt dt nb vss vss sky130_fd_pr__nfet_01v8 L=15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* the trickle's switch, open while the supply rises
XMhs dn w dt vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* about 8 pF in accumulation, gate towards the rail over an n-well of its own
* on dn, which averages about 0.8 of its oxide capacitance from 0 V across it
* to the inverter's threshold
XCd dn cg dn dn sky130_fd_pr__pfet_01v8 L=10 W=100 nf=4 ad=7.25 as=14.5 pd=54 ps=108
* about 10 kohm to the rail, because the n-well's 0.18 pF to the substrate
* would otherwise join the rail to vss at RF and pass supply ripple into the
* vss return
XRcg vdd cg vss sky130_fd_pr__res_high_po W=0.35 L=10.7
* supply-rise hold
* The delay must not run while the supply still rises, because the replica
* well settles only once the supply has reached its value, about 150 us after
* it at ss_cold. The rail's slope drives about 5 pF into a diode, and the
* diode's current, twenty times over, pulls w down against a weak pull-up off
* the mirror, which opens the trickle's switch. At ss_cold the trickle stops
* for a rise faster than about 1 V/ms, and runs again about 20 us after the
* supply stops. At the operating point x sits at vss, where gmin pulls it,
* so the diode and its copy carry no current, w sits at the rail and the
* switch is closed; a w pulled low would only hold the trickle, which the
* operating point does not need.
* about 5 pF in accumulation, gate towards the rail through Rcg, over an
* n-well of its own on x
XCh x cg x x sky130_fd_pr__pfet_01v8 L=12 W=50 nf=2 ad=3.63 as=7.25 pd=27 ps=54
* the diode, long so that its current matches the output device's at nanoamperes
XMhd x x vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* twenty diodes' width
XMho w x vss vss sky130_fd_pr__nfet_01v8 L=2 W=8.4 nf=2 ad=1.26 as=2.44 pd=10.4 ps=12.6
* about 95 nA at ss_cold, so that the switch opens for a diode current over
* about 5 nA
XMhp w iref vdd vdd sky130_fd_pr__pfet_01v8 L=18 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* reset, fills the capacitor while the mirror sense is low
XMdr dn ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak latch, holds dn at vss once bias-good is high, and gives way to the reset
XMdl dn bg vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* bias-good
XMb2p bg dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2n bg dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bypass inverter
XMip bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin bypassb bypass vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* internal enable = en and not bypass and bias-good
XMe1p enintb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe2p enintb bypassb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe3p enintb bg vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe1n enintb en e1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMe2n e1 bypassb e2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMe3n e2 bg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMeop enint enintb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMeon enint enintb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass mode, bypb = not (en and bypass and ok)
* The mirror sense gates the switches as well, so that they open in sleep,
* which has no signal path, and close again as soon as iref returns, without
* the wake-up delay. ok sits at the foot of the stack and en at its head, so
* that in amplify mode m1 is tied to bypb and m2 to vss, and in standby only
* m1 floats, as in the two-input gate. With ok in the middle, m1 and m2
* floated together in standby and the kit's slow cold models gave no
* standby operating point.
XMm1p bypb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm2p bypb bypass vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm3p bypb ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm1n bypb en m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm2n m1 bypass m2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMm3n m2 ok vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* both cascode gates low
* Ratioed gates with a weak load and parallel inputs have no stacked node,
* so no node floats between two off devices in amplify mode, where it would
* slow the operating point of the free wells at the cold fast corner. The
* casl load draws about 1 uA in amplify mode. The swn load is on in bypass
* mode alone, so it draws nothing in standby and sleep.
XMl1p casl vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMl1n casl cas1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl2n casl cas2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcp casn casl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcn casn casl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* switch on = bypass mode and both cascodes low, swn = not (bypb or casn)
XMs1p swn bypb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMs1n swn bypb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2n swn casn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3p swb swn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3n swb swn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* hold swb against coupled edges
XCsw vss swb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch gate drives
* Weak drivers move the switch gates over tens of nanoseconds either way, so
* the ports see no fast charge step. Once the cascodes are up, a strong device
* holds each gate at RF ground, which keeps the off switches from coupling
* rf_out back to rf_in.
XMwp sw swb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMwn sw swb vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMwh sw casn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.8 as=3.5 pd=14.6 ps=17.2
XMvp swp sw vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMvn swp sw vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMvh swp casl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* series switch, about 9 ohm on, small enough that its off capacitance keeps
* the amplify match within 1 dB
XMbp rf_out sw rf_in vss sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8
* input shunt, g1 to s1, so that M1 sees no drive and the input network detunes
XMsg g1 sw s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=5.8 as=5.8 pd=22.3 ps=22.3
* output shunt, d2 to the rail, leaves Cout as the load on rf_out
XMsd d2 swp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50 nf=10 ad=14.5 as=14.5 pd=55.8 ps=55.8

* output bleed, about 5 kohm
* It loads rf_out where Cout blocks the port. Below about 1 GHz the output is
* then no longer lossless, so the off series switch's drawn finger coupling
* (about 8 fF from rf_out to rf_in) cannot take mu under 1 near the 0.2 GHz
* resonance of the supply choke and decoupling. It also holds the switch's
* rf_out side at vss when the next stage is AC coupled.
XRbleed rf_out vss vss sky130_fd_pr__res_high_po W=0.35 L=5.35
.ends zinwa_mode
