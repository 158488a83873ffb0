ZINWA datasheet
===============

ZINWA is a two-stage low-noise amplifier for 2.40 to 2.48 GHz in SKY130. Both
stages are cascodes of nfet_01v8, and each sits in a deep n-well tub of its
own whose p-well is joined to its deep n-well by a res_high_po resistor and
tied to neither rail. Supply ripple therefore does not reach the transistor
bodies through the deep n-well junction, which suits a receiver that shares
its supply with a digital baseband. At the typical corner the gain is
16.3 dB and the noise figure 3.31 dB at 2.44 GHz, from 4.9 mA at 1.8 V.

Every figure below comes from ``signoff run signoff/zinwa.toml`` on the
extracted core (the drawn zinwa_core, extracted with its parallel fingers
merged, and zinwa_welldiodes sized from the drawn tubs), unless its source
says model. The tables and plots name the run that made them, and
``make datasheet`` renews them.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Use
   * - rf_in
     - input
     - 50 ohm RF input, AC coupled on chip
   * - rf_out
     - output
     - 50 ohm RF output, AC coupled on chip
   * - en
     - input
     - 1.8 V CMOS enable, high to amplify
   * - iref
     - input
     - Sinks a 50 uA reference current to vss
   * - vdd
     - supply
     - 1.62 to 1.98 V, fed through at most 1 nH and 0.5 ohm from the board
   * - vss_in
     - ground
     - Return of the degeneration coil Ls alone
   * - vss
     - ground
     - Core, stage 2 and bias
   * - vss_dec
     - ground
     - Return of the supply decoupling

The cell zinwa_lna holds the drawn core and the parts outside it, which you
place beside the core: the coils (lumped, Q of 12 at 2.44 GHz), the coupling,
tank and decoupling MIM capacitors, the tank resistors and the supply choke.
Their values are in spice/zinwa_passives.spice, which also holds the vss_in
bond (0.5 nH and 0.5 ohm) as the outer part of Ls.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Part
     - Value
     - Place
   * - Cin, Lg, Ls
     - 54 um MIM, 5.35 nH, 0.8 nH
     - Input match, rf_in to g1, and s1 to the vss_in pad
   * - Ld1, Ct1, Rd1
     - 8 nH, 10 um MIM, 142 ohm
     - Stage 1 tank, d1 to the rail
   * - Cc
     - 31 um MIM
     - d1 to g2
   * - Ld2, Ct2, Cout
     - 4 nH, 14.5 um MIM, 16.5 um MIM
     - Stage 2 tank, d2 to the rail, and d2 to rf_out
   * - Rsn, Csn
     - 170 ohm, 7 um MIM
     - Output snubber, d2 to the rail
   * - Lchoke
     - 8 nH
     - Supply choke, vdd pad to the rail of the core and tanks
   * - Cdec
     - four 90 um MIM
     - Rail to vss_dec, about 65 pF

Bias and enable
---------------

Sink 50 uA from iref to vss and hold en low while the supply and the
reference come up. The well replica inside the core runs from iref whether
or not en is high, and while en is low a start-up switch holds each p-well at
the replica's potential. With en low the amplifier draws 0.36 mA at tt
(extracted core, standby_ma of the startup bench in the same run).

The replica's own well settles as slowly as the amplifier's wells do, which
takes tens of microseconds after power-up at the hot corners and longer at
ff_cold, so allow that time between power-up and the first enable.

When en rises the mirror outputs turn on, and about 1 us later the enable
timer opens the start-up switches. Each well then starts within 60 mV of the
potential at which it settles, and every bias current stays within 2% of its
final value from at most 1.43 us after enable.

.. figure:: figures/zinwa_startup_currents.png

   Stage and supply currents from enable at tt.

.. figure:: figures/zinwa_startup_wells.png

   Well potentials from enable at tt.

The wells float where the impact ionisation current of the cascode devices
balances the forward source junctions, which moves them by 0.6 V over the
corners. The table gives each well's potential when the start-up switch
opens (the preset) and its settled potential from the operating point.

.. include:: tables/wells.rst

Performance
-----------

The table holds every row of the specification and the project's own rows,
with the typical figure at tt (1.8 V, 27 C) and the worst over the five
corners tt, ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V,
-40 C) and ff_hot (1.62 V, 85 C). ss corners carry resistors and capacitors
high and ff corners low. Mismatch rows run ten fixed-seed samples at tt.
Stretch rows gate nothing.

.. include:: tables/rows.rst

The stretch row iip3 is not met. Both stages expand, most at ss_cold, where
the intercept is lowest, and stage 2 gives most of the third-order term
(Intercept and compression, below, and runs/iip3.md). The stretch row
tie_isolation is met: a copy with conventional well ties, its deep n-wells
on the vdd pad, passes at least 7.2 dB more supply ripple to rf_out
(ff_cold). With its deep n-wells on the filtered rail instead, it passes 0.6
to 1.9 dB more (runs/tie_isolation.md).

.. figure:: figures/zinwa_s21.png

   S21 over 2.3 to 2.6 GHz at every corner.

.. figure:: figures/zinwa_s11.png

   S11 over 2.3 to 2.6 GHz at every corner.

.. figure:: figures/zinwa_nf.png

   Noise figure over 2.3 to 2.6 GHz at every corner.

The crossings of process, temperature, supply and passives are in
runs/crossings.md.

The output match is centred between the cap corners. S22 at 2.44 GHz is
-12.6 dB at tt and -7.8 dB at ss_hot, its worst corner, with ideal grounds
(table in Package and grounds, below). The output coil's Q holds the loaded
Q of the match near 6, so the MIM corners move it by more than its width.

Intercept and compression
~~~~~~~~~~~~~~~~~~~~~~~~~

The model gives IIP3 and the input 1 dB compression point (P1dB) at every
corner (table in Model, below). The transistors give them from
``make records``, outside the sign-off because their transients are long:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - IIP3, transistors (dBm)
     - P1dB, transistors (dBm)
     - Source
   * - tt
     - -12.15
     - -12.55
     - runs/two_tone.md, runs/compression.md
   * - ss_hot
     - -11.64
     - not run
     - runs/two_tone.md
   * - ss_cold
     - -13.94
     - not run
     - runs/two_tone.md
   * - ff_cold
     - not run
     - not run
     -
   * - ff_hot
     - -8.99
     - not run
     - runs/two_tone.md

The transistors' IIP3 is the worse of the two third-order products of two
tones of -35 dBm at 2.44 and 2.45 GHz. Their P1dB comes from one tone at
2.44 GHz swept in available power: the gain rises from 16.3 dB at -40 dBm
to 17.5 dB at -20 dBm, because both stages expand, and then falls through
1 dB under its small-signal value at -12.55 dBm.

Stage 2's common-source device M3 sets the intercept. The fitted cubic
terms put about nine tenths of the third-order term in stage 2, which stage 1
drives with about 11 dB of voltage gain, and most of M3's cubic term comes
from its floating well, which follows the signal at RF through the junction
capacitances of M3 and M4. A capacitor that holds the well at RF meets the
stretch row, but it is an RF tie and takes the tie isolation under its limit,
so it is not used (runs/iip3.md).

Package and grounds
-------------------

The amplifier has three ground pins, which you join only on the board.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Pin
     - Carries
     - Bond
   * - vss_in
     - The degeneration coil alone, no supply or bias current
     - 0.5 nH and 0.5 ohm, counted in Ls. The match holds S11 under -10.3 dB
       for 0.3 to 0.7 nH.
   * - vss
     - Stage 2, the bias and the core
     - At most 1 nH, or 0.75 nH for S11 under -8 dB across the vss_in
       tolerance
   * - vss_dec
     - The supply decoupling
     - At most 5 nH for stability and match, and as short as you can for the
       supply rejection
   * - vdd
     - The supply, through an 8 nH choke on its way to the rail of the core,
       tanks and decoupling
     - 1 nH and 0.5 ohm from the board, as the specification sets it

A shared ground bond closes a loop through the whole amplifier. With one vss
bond of 0.5 nH the amplifier was potentially unstable at every corner (mu
about -0.98), and the decoupling's ripple current lifted the input stage's
ground, which cut the supply rejection to about 16 dB.

Every row of the specification is judged with the three ground pins on an
ideal ground, and the vss_in bond is part of Ls there too. The package bench
(benches/package.spice) puts 1 nH and 0.5 ohm on vdd and 0.5 nH and 0.5 ohm on
vss and on vss_dec, with the ports, the reference sink and the enable driver
on the board ground, and it moves the vss_in bond by 0.2 nH either way. The
largest vss and vss_dec bonds come from sweeps of that bench in
runs/package.md. Its figures at every corner:

.. include:: tables/package.rst

Layout
------

The core is drawn in Magic from the kit's device generators by
layout/zinwa_core.tcl, about 285 by 171 um. The three deep n-well tubs of
stage 1, stage 2 and the well replica sit along the bottom, each with its
n-well ring and p-well tap, and each bias reference beside the device that it
mirrors. Each reference has a dummy finger at both ends of its own diffusion,
at the finger pitch, so that its edge fingers see what the inner fingers of
M1 to M4 see. The coils and the MIM capacitors of zinwa_passives are not part
of it. Its ports g1, s1, d1, g2 and d2 take the passives, and pw1, dnw1, pw2,
dnw2, pwq and dnwq take the well junctions. ``signoff run
signoff/zinwa_core.toml`` passes DRC and LVS on it, with each well a net of
its own.

.. figure:: figures/zinwa_core.png

   The drawn core.

Model
-----

model/zinwa_lna.va holds one amplifier stage: a series input network
(r_in, l_in, c_in), a transconductance on the input capacitor voltage with a
cubic and a quintic term (gm, gm3, gm5), a parallel output tank (r_out, l_out, c_out) and an
equivalent input noise voltage (vn) on the input capacitor. Its elements are
noiseless apart from vn. model/zinwa_lna.spice cascades two stages and the
output capacitor as the amplifier does (subcircuit zinwa_lna_model with ports
rf_in and rf_out). Compile the stage with OpenVAF, load it, and include the
cards of one corner::

   $ openvaf model/zinwa_lna.va -o zinwa_lna.osdi

   * .spiceinit
   osdi zinwa_lna.osdi

   * deck
   .include model/zinwa_lna.spice
   .include model/zinwa_lna_tt.spice
   Xlna rf_in rf_out zinwa_lna_model

The cards model/zinwa_lna_CORNER.spice are the fit at each corner of the run
above. The model bench (scripts/model.tcl) fits them from two block benches
of the extracted core at that corner:

- Stage 1 is the whole amplifier driven at rf_in and seen at d1. Its input
  impedance, its admittance at d1 and its transfer are taken at 2.40, 2.44 and
  2.48 GHz, with stage 2's input taken out of the load.
- Stage 2 is driven alone through the interstage capacitor and seen at d2,
  into its tank and the output capacitor with the 50 ohm load.
- Each network holds its value and slope at 2.44 GHz, and the noise comes
  from .noise of each block.
- The cubic term comes from a two-tone transient of each block at 2.44 and
  2.45 GHz (11.25 mV of source EMF per tone for stage 1, 40 mV per tone at
  the interstage capacitor for stage 2). The worse third-order product sets
  its size, and the tone against the small-signal gain its sign.
- The quintic term comes from one tone at 2.44 GHz near the transistors'
  compression point at tt (150 mV of source EMF, -12.5 dBm available, for
  stage 1, and 530 mV at the interstage capacitor for stage 2, about what
  stage 1 gives there for -12.5 dBm). It takes up the part of the tone's
  change of gain that the cubic term does not give.

The model's IIP3 comes from a transient of the cascade with two tones of
-35 dBm at 2.44 and 2.45 GHz, extrapolated from -35 dBm on the worse
product. The model has no memory in its nonlinearity, so it gives equal
products on both sides, where the transistors' products differ by 3 to 10 dB.
Fitted to the worse product, it lies within 0.8 dB of the transistors' worse
side: -12.76 against -12.15 dBm at tt, -12.38 against -11.64 dBm at ss_hot,
-13.74 against -13.94 dBm at ss_cold and -8.36 against -8.99 dBm at ff_hot
(runs/two_tone.md). The specification's stretch limit of -12 dBm is missed at
tt, ss_hot and ss_cold, and runs/iip3.md records six attempts at it.

The model's P1dB comes from a sweep of one tone at 2.44 GHz from -40 to
0 dBm available, interpolated between the two steps around a gain 1 dB under
that at -40 dBm. At tt it is -12.50 dBm, against -12.55 dBm on the
transistors (runs/compression.md).

.. include:: tables/model.rst

Operating notes
---------------

- Keep the three grounds apart on the die and in the package. Returning the
  decoupling to the vss_in pad makes the amplifier potentially unstable in
  band (mu 0.30 to 0.56 in the package bench), which the planted ground
  fault shows.
- At the hot corners a well released far from its settled potential would
  take tens of microseconds to settle. The preset removes this, but only after
  the replica has settled once after power-up.
- The output needs its snubber (Rsn, Csn). Without it the drawn core's
  drain-to-source capacitance of M4 gives the output a negative resistance
  between 10 and 20 GHz.

Modes
-----

The pins select four modes. The stages run when en is high, bypass is low and
the bias-good detector sees the mirror current. In bypass a series switch joins
rf_in to rf_out, and shunt switches from g1 to s1 and from d2 to the rail
detune the amplifier's own networks. The switches close only once both
cascode gates are low, and they move over tens of nanoseconds either way.
Drive bypass only while en is high; with en low it changes nothing.

.. list-table::
   :header-rows: 1

   * - Mode
     - en
     - bypass
     - iref
     - Supply current at tt
     - Signal path
   * - Amplify
     - 1
     - 0
     - on
     - 4.94 mA
     - both stages: S21 16.1 dB at tt and 13.1 dB worst, S11 -16.5 dB worst,
       NF 3.35 dB at tt and 4.07 dB worst, IIP3 -12.2 dBm at tt and
       -13.7 dBm worst (model)
   * - Bypass
     - 1
     - 1
     - on
     - 0.36 mA
     - S21 -3.6 dB at tt and -4.95 dB worst, S11 -16.6 dB worst, IIP3
       +14.8 dBm worst; NF not measured
   * - Standby
     - 0
     - x
     - on
     - 0.36 mA
     - none, wells preset
   * - Sleep
     - 0
     - x
     - off
     - 1.1 nA
     - none

These figures come from ``signoff run signoff/zinwa.toml`` on the extracted
core, with the mode cell (not drawn yet) from its schematic. A bypass edge
sends no burst above -57.4 dBm above 1 GHz to either port. After the return to
amplify the bias currents settle within 1.52 us and S21 is within 0.099 dB of
its .op figure.

.. figure:: figures/zinwa_mode.png

   Bypass round trip at tt (generated by ``make datasheet``). The series
   switch gate rises only after both cascode gates have fallen, and on the
   return the stages start within about 0.5 us and settle within 2% by the
   dotted line.

Bias-good falls within 0.22 us of the mirror current stopping and rises
91 to 125 us after it returns, by which time the replica well is within
0.1 V of its potential. en may rise together with iref: the stages wait for
bias-good, and the enable timer then releases the wells about 1 us after
they start. The same holds after an iref dropout with en high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sleep current
     - Wake-up
     - Preset error after release
     - Bias-good delay
   * - tt
     - 1.1 nA
     - 21.8 us
     - 15.9 mV
     - 114.6 us
   * - ss_hot
     - 3.4 nA
     - 0 (stays in band)
     - 12.0 mV
     - 124.8 us
   * - ss_cold
     - 4.4 pA
     - 69.2 us
     - 22.8 mV
     - 108.5 us
   * - ff_cold
     - 0.28 nA
     - 0.07 us
     - 31.6 mV
     - 102.4 us
   * - ff_hot
     - 0.10 uA
     - 0.14 us
     - 91.7 mV
     - 91.0 us

The wake-up is the time from iref on to the replica well within 0.1 V of its
final potential; at ss_hot the wake edge leaves it inside that band. The
preset error is the farther p-well from its .op potential 100 ns after the
release, the worse of the release after sleep and the one after a 1 ms
dropout. The bias-good delay is read on the release after sleep. These come
from the sleep bench on the extracted core with the mode cell from its
schematic (runs/wake.md keeps the attempts that led here). The edge orders
are not recorded yet; the open items are listed in signoff/pending.
