* ZINWA bias, enable and well preset

.subckt zinwa_bias iref en vdd vss vss_in g1 g2 cas1 cas2 pw1 pw2 pwq dnwq preset vpre1 vpre2

* enable inverter
XMinp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* PMOS mirror, 6.25 uA per 4 um finger
* iref diode stays on while disabled, so the bench sink always has a path
XMp0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=8 ad=5.2 as=5.2 pd=37 ps=37
* 30 units, 187.5 uA into the stage 1 reference (M1 = 18 x Mr1), whose four
* fingers keep the stage current within about 4% under mismatch
XMp1 p1 iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=120 nf=30 ad=18.6 as=18.6 pd=138 ps=138
XMs1 ga1 enb p1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.2 as=2.3 pd=10 ps=12
* 30 units, 187.5 uA into the stage 2 reference (M3 = 6 x Mr2, 1.15 mA)
XMp2 p2 iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=120 nf=30 ad=18.6 as=18.6 pd=138 ps=138
XMs2 ga2 enb p2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.2 as=2.3 pd=10 ps=12
* one unit each into the cascode gate diodes
XMp3 p3 iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs3 cas1 enb p3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4 p4 iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs4 cas2 enb p4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1 references in pw1
* Mc1 replicates M2 and keeps xr1 on the M1 drain at every well potential
* Fingers of 5 um as in M1 and M2, because the model bins a single finger differently
* from a multi-finger device
XMc1 ga1 cas1 xr1 pw1 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.48 as=3.1 pd=15.9 ps=21.2
XMr1 xr1 ga1 vss pw1 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.48 as=3.1 pd=15.9 ps=21.2
* Each reference has a dummy finger at both ends of its own diffusion, at the
* finger pitch, so that its edge fingers see the same neighbours as the inner
* fingers of M1 and M2. Every dummy terminal is on the reference's source, so the
* dummies are off. ad is the outer stripe, as half the stripe shared with the
* reference.
XMr1_dummy_left vss vss vss pw1 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMr1_dummy_right vss vss vss pw1 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMc1_dummy_left xr1 xr1 xr1 pw1 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMc1_dummy_right xr1 xr1 xr1 pw1 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
* long narrow diode puts cas1 about 0.3 V above Vgs(M2), the M1 drain margin
* It returns to the vss_in pad with Cc1, as M1 does (see below).
XMb1 cas1 cas1 vss_in pw1 sky130_fd_pr__nfet_01v8 L=3 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* stage 2 references in pw2
XMc2 ga2 cas2 xr2 pw2 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.48 as=3.1 pd=15.9 ps=21.2
XMr2 xr2 ga2 vss pw2 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.48 as=3.1 pd=15.9 ps=21.2
* dummies as in pw1
XMr2_dummy_left vss vss vss pw2 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMr2_dummy_right vss vss vss pw2 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMc2_dummy_left xr2 xr2 xr2 pw2 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMc2_dummy_right xr2 xr2 xr2 pw2 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMb2 cas2 cas2 vss pw2 sky130_fd_pr__nfet_01v8 L=3 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* disable pulldowns
XMd1 ga1 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2 ga2 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3 cas1 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd4 cas2 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate feeds, 20 kohm into the gate capacitance (about 10 ns)
XRg1 ga1 g1 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XRg2 ga2 g2 vss sky130_fd_pr__res_high_po W=0.35 L=21.5
XCf1 ga1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCf2 ga2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* cascode gate decoupling, 33 ohm at 2.44 GHz
* Cc1 returns to the vss_in pad, the ground of M1's source, so that stage 2's
* current in the vss bond does not become M2's gate drive. Returned to vss, a
* 1 nH vss bond took S11 in the package over -8 dB. Cc1h holds cas1 to vss
* above the band, where the vss_in bond alone left M2 with an inductive gate
* and mu under 1 near 14 GHz at the slow corners. Rh, about 440 ohm, damps
* the loop of Cc1 and Cc1h across the vss_in and vss bonds: undamped, it
* resonates near 11 GHz, where the pad_in node turns capacitive behind M1's
* source, and mu fell to 0.6 at ff_cold. 200 to 600 ohm damp it at every
* corner; the 0.35 um resistor's least value, about 1.5 kohm, did not with
* the vss bond in the loop.
XCc1 cas1 vss_in sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRh cas1 cash vss sky130_fd_pr__res_high_po W=1.41 L=0.7
XCc1h cash vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCc2 cas2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* enable timer, 360 kohm and 4 pF to half supply in about 1 us
* The resistor is drawn as 18 segments of 21.55 um, the capacitor as four units.
XRt en tm vss sky130_fd_pr__res_high_po W=0.35 L=388
XCt1 tm vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCt2 tm vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCt3 tm vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCt4 tm vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XMtr tm enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset = not (en and tm)
XMna1 preset en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna2 preset tm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna3 preset tm na vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna4 na en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well replica, biased whether or not the amplifier is enabled
* A 1/18 copy of the stage 1 cascode and its references sits in a tub of its
* own. Its well settles as slowly as pw1 after power-up, so it runs from iref
* at all times and is settled long before en rises.
* 15 units into the two-finger Mqr, the current density of Mr1
XMq0 gq iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=60 nf=15 ad=9.3 as=9.3 pd=69 ps=69
* one unit, as for cas1
XMq5 casq iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mc1, Mr1 and Mb1 again, so that casq and the replica drain match stage 1
XMqc gq casq xqr pwq sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.2
XMqr xqr gq vss pwq sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.2
* dummies as in pw1
XMqr_dummy_left vss vss vss pwq sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMqr_dummy_right vss vss vss pwq sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMqc_dummy_left xqr xqr xqr pwq sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMqc_dummy_right xqr xqr xqr pwq sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.55 as=0.825 pd=10.62 ps=5.33
XMqb casq casq vss pwq sky130_fd_pr__nfet_01v8 L=3 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* M1 and M2 at 1/18, so that their leakage and impact ionisation per width match
* the stage at the fast corners, where leakage alone sets the wells; Mq1 mirrors
* Mqr at 2 to 1, and M2's drain is on vdd as it is through Ld1
XMq1 xq gq vss pwq sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.48 as=3.1 pd=15.9 ps=21.2
XMq2 vdd casq xq pwq sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.2
* Rfloat again, 30 kohm
XRfq pwq dnwq vss sky130_fd_pr__res_high_po W=0.35 L=32.3
* about 0.6 pF on the replica well, four times its tub, so that the depletion
* charge of the replica's gates, which moves the well by about 0.3 V when iref
* returns from sleep, moves it by under 0.1 V
XCq pwq vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17

* preset followers, one for each well
* PMOS inputs work with the replica well near 0 V at the hot fast corner, and
* their bodies sit on the tail to keep headroom at 1.62 V.
* two units of tail, 12.5 uA, enough to absorb the enable edge on a well
XMt1 t1 iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.2 as=2.3 pd=10 ps=12
* long input pair for low offset
XMa1 fa1 pwq t1 t1 sky130_fd_pr__pfet_01v8 L=1 W=4 nf=2 ad=0.6 as=1.16 pd=5.2 ps=8.6
XMb1f vpre1 vpre1 t1 t1 sky130_fd_pr__pfet_01v8 L=1 W=4 nf=2 ad=0.6 as=1.16 pd=5.2 ps=8.6
* wide loads in weak inversion, so vpre can follow the replica down to 60 mV
XMla1 fa1 fa1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.3
XMlb1 vpre1 fa1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.3
XMt2 t2 iref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.2 as=2.3 pd=10 ps=12
XMa2 fa2 pwq t2 t2 sky130_fd_pr__pfet_01v8 L=1 W=4 nf=2 ad=0.6 as=1.16 pd=5.2 ps=8.6
XMb2f vpre2 vpre2 t2 t2 sky130_fd_pr__pfet_01v8 L=1 W=4 nf=2 ad=0.6 as=1.16 pd=5.2 ps=8.6
XMla2 fa2 fa2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.3
XMlb2 vpre2 fa2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.3

.ends zinwa_bias
