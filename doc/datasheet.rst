ZINWA datasheet
===============

ZINWA is a two-stage low-noise amplifier for 2.40 to 2.48 GHz in SKY130. Both
stages are cascodes of nfet_01v8, and each sits in a deep n-well tub of its
own whose p-well is joined to its deep n-well by a res_high_po resistor and
tied to neither rail. Supply ripple therefore does not reach the transistor
bodies through the deep n-well junction, which suits a receiver that shares
its supply with a digital baseband. At the typical corner the gain is
14.8 dB and the noise figure 3.41 dB at 2.44 GHz, from 4.9 mA at 1.8 V.

Every figure below comes from ``signoff run signoff/zinwa.toml`` on the
extracted core and mode cell (the drawn zinwa_core, extracted with its
parallel fingers merged, the drawn zinwa_mode as signoff extracts it, and
zinwa_welldiodes sized from the drawn tubs), unless its source says model
or names a record. The tables and plots name the run that made them, and
``make datasheet`` renews them. In this edition the tables and plots come
from the spec stage of the run of commit 9b652c3 (in the project's tree, not
in CI). The figures in the text come from that run, from signoff sim on
commits 73ae929 and 9d8edc3 (the same circuit) where they say so, or from the
runs of commits af7d023 and 10ac501 on the circuit before the mode cell's
supply-rise hold;
between those runs and this one the rows moved by at most 0.1 dB, 0.11 mV,
0.01 us and 0.01 uA, and the gmin ratio from 0.00168 to 0.00178 (limit 0.1),
except the conventional-tie isolation (14.6 to 13.9 dB at ff_cold) and the
mode burst at tt (-68.5 to -70.1 dBm). The compression figures name
their own record.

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
     - Return of the degeneration coil Ls and of stage 1's cascode gate
       decoupling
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
     - 54 um MIM, 5.5 nH, 1.1 nH
     - Input match, rf_in to g1, and s1 to the vss_in pad
   * - Ld1, Ct1, Rd1
     - 8 nH, 10 um MIM, 200 ohm
     - Stage 1 tank, d1 to the rail
   * - Cc
     - 31 um MIM
     - d1 to g2
   * - Ld2, Ct2, Rsh, Cout
     - 5.75 nH, 5 um MIM, 580 ohm, 17 um MIM
     - Stage 2 tank and its load, d2 to the rail, and d2 to rf_out
   * - Rsn, Csn
     - 170 ohm, 7 um MIM
     - Output snubber, d2 to the rail
   * - Lchoke
     - 8 nH
     - Supply choke, vdd pad to the rail of the core and tanks
   * - Cdec
     - four 90 um MIM
     - Rail to vss_dec, about 65 pF
   * - Ltie
     - 3 nH
     - vss_dec to vss on the chip, so that the vss_dec bond does not set the
       output match

Bias and enable
---------------

Sink 50 uA from iref to vss. On a supply that reaches its value within 1 ms
you can raise en before, with or after the supply and the reference. The
well replica inside the core runs from iref whether or not en is high, and
until the stages start a start-up switch holds each p-well at the replica's
potential. With en low the amplifier draws 0.36 mA at tt (extracted core,
standby_ma of the startup bench in the same run).

The stages start when en is high and the bias-good detector in the mode cell
is high. Bias-good rises when a wake-up delay expires. That delay starts with
the first iref current after power-up or after sleep, and it does not run
while the supply rises as fast as it does on a ramp of 1 ms or less, so after
such a power-up it counts from the end of the ramp. It outlasts the settling of
the replica's own well at every corner, so the wells are not released on an
unsettled replica, and once it has expired en acts at once. After a power-up
from 0 V over 0.2 us, 0.5 ms or 0.6 ms the stages therefore wait as the table
gives, whenever en rises. On a slower ramp the delay runs on the ramp and may expire
before the supply reaches its value; raise en after the supply has settled
there (below).

When the stages start the mirror outputs turn on, and about 1 us later the
enable timer opens the start-up switches. Each well then starts within 60 mV
of the potential at which it settles when the amplifier is enabled from
standby, and within 100 mV after power-up or sleep. Every bias current stays
within 2% of its final value from at most 1.50 us after enable from standby,
and from at most 1.49 us after the stages start after power-up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias-good after a 0.2 us ramp
     - S21 shift at the first release, 0.2 us ramp, en with the supply and 50 us later
     - Bias-good after the end of a 0.5 or 0.6 ms ramp
     - S21 shift at the first release, 0.5 and 0.6 ms ramps, worst of four
     - Preset error, worst of six
     - Settling after the stages start, worst of six
   * - tt
     - 193.1 us
     - 0.048 and 0.049 dB
     - 179.5 to 182.1 us
     - 0.046 dB
     - 16.1 mV
     - 1.33 us
   * - ss_hot
     - 240.5 us
     - 0.016 and 0.016 dB
     - 222.2 to 225.7 us
     - 0.006 dB
     - 12.0 mV
     - 1.49 us
   * - ss_cold
     - 185.5 us
     - 0.060 and 0.060 dB
     - 173.9 to 176.4 us
     - 0.060 dB
     - 25.4 mV
     - 1.22 us
   * - ff_cold
     - 160.7 us
     - 0.097 and 0.097 dB
     - 151.1 to 153.0 us
     - 0.097 dB
     - 53.4 mV
     - 1.02 us
   * - ff_hot
     - 158.5 us
     - 0.164 and 0.164 dB
     - 140.1 to 143.3 us
     - 0.127 dB
     - 86.1 mV
     - 1.03 us

The powerup bench ramps the supply from 0 V to vdd through 1 nH and 0.5 ohm
over 0.2 us, 0.5 ms or 0.6 ms, and draws iref through a sink whose 50 uA rise
with the supply and fall away below about 0.2 V at the pin, as a transistor
sink's do. Every node starts at 0 V with no operating point, and en rises
with the supply or 50 us after the supply reaches vdd. The S21 shift is S21
at 2.44 GHz with the wells held at their potentials 100 ns after the first
release, against S21 at their .op potentials (at most 0.5 dB, rows
powerup_shift and powerup_ramp_shift), and the settling is judged from the
internal enable, where the stages start (at most 5 us, rows
powerup_settling and powerup_ramp_settling); a run is judged only where the
stages start after the supply reaches vdd, and every run of the table does.
The table comes from signoff sim of that bench at each corner on commit
9d8edc3, on the extracted core and mode cell. Bias-good rises at the same
time for either enable.

Other ramps, from the bench of commit 73ae929, whose sink took its scale from
a source of its own (runs/wake.md gives each run): from 0.1 to 1 ms at ss_cold and at 1.62 V and -40 C on the typical
process, the shift is at most 0.061 dB with either enable, and at 1.98 V and
-40 C on the slow process at most 0.005 dB from 0.2 us to 1 ms. On ramps of
1.5 ms (typical, 1.62 V, -40 C) and 2 ms (ss_cold, and slow at 1.98 V), the
delay ran on the ramp and bias-good rose before the supply reached vdd, so
with en rising with the supply the stages started at a supply still rising;
the bench does not judge those releases, and they were not otherwise
measured. With en raised 50 us after the supply reached vdd the shift was at
most 0.061 dB on every such ramp run, up to 5 ms. On a supply that rises
over more than 1 ms, raise en once the supply has settled.

.. figure:: figures/zinwa_startup_currents.png

   Stage and supply currents from enable at tt.

.. figure:: figures/zinwa_startup_wells.png

   Well potentials from enable at tt.

The wells float where the impact ionisation current of the cascode devices
balances the forward source junctions, which moves them by 0.6 V over the
corners. The table gives each well's potential when the start-up switch
opens (the preset) and its settled potential from the operating point.

.. include:: tables/wells.rst

M1 and M3 have their sources at ground, so each well's potential is their
body-source forward bias. The kit states its nfet_01v8 models for a forward
body bias up to +0.3 V (SKY130 device details, 1.8V NMOS FET). The wells
stay under it at ss_hot, ff_cold and ff_hot, but stand 0.14 V over it at tt
(0.44 V) and 0.29 V over it at ss_cold (0.59 V) in the sign-off run, so the
figures at those corners rest on the models beyond their stated range. The
well sweep bounds what that range means for the gain: with both wells forced
from 0.3 to 0.6 V, S21 on the extracted core falls from 17.28 to 16.44 dB at
ss_cold and from 15.38 to 14.75 dB at ff_cold (runs/forced_wells.md, made on
commit caaaa91), so a well held at the edge of the stated range would change
S21 by under 0.9 dB.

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
on the vdd pad, each p-well tapped through 200 ohm to its stage's ground pad,
and both copies' vss and vss_dec bonded with 0.5 nH and 0.5 ohm, passes 13.9
to 31.6 dB more supply ripple to rf_out than ZINWA, least at ff_cold, against
the specification's 6 dB (sign-off run, extracted core and mode cell). The
mode cell's supply-rise hold took 0.6 dB of it at ff_cold, mostly through the
longer rail n-well of its p-channel row. The difference is
smaller with the p-wells tied straight to an ideal ground. Before Ltie joined
vss_dec to vss it was missed at ff_cold (3.1 dB less), and it was met (7.2 dB
at ff_cold) before the RF pads, the output match and the stage 1 cascode
return on vss_in. With its deep n-wells on the filtered rail instead, the
conventional copy passed 0.6 to 1.9 dB more on that earlier design
(runs/tie_isolation.md).

.. figure:: figures/zinwa_s21.png

   S21 over 2.3 to 2.6 GHz at every corner.

.. figure:: figures/zinwa_s11.png

   S11 over 2.3 to 2.6 GHz at every corner.

.. figure:: figures/zinwa_nf.png

   Noise figure over 2.3 to 2.6 GHz at every corner.

The crossings of process, temperature, supply and passives are in
runs/crossings.md.

The output match is a 5.75 nH coil with a small Ct2, loaded by Rsh to a Q of
about 3, so that the MIM corners, which move its capacitance by about 13%,
keep S22 in the band. It is centred on the 0.7 nH RF bond and pad of the
package, where S22 is at most -10 dB at every corner (table in Package and
grounds, below, with the die's own S22 beside it).

Intercept and compression
~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off judges the transistors' input 1 dB compression point (P1dB) in
amplify at tt and in bypass at every corner, from single tones at 2.44 GHz,
each level a 200 ns run of its own read over 175 to 200 ns (table in Large
signal and time to gain, below). runs/compression.md (``make records``) runs
the same tones at more levels at every corner in both modes; the IIP3 of the
transistors comes from runs/two_tone.md:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - IIP3, amplify (dBm)
     - P1dB, amplify (dBm)
     - P1dB, bypass (dBm)
     - Source
   * - tt
     - -12.30
     - -13.74
     - +10.75
     - runs/two_tone.md, runs/compression.md
   * - ss_hot
     - -12.09
     - -13.65
     - +8.96
     - runs/two_tone.md, runs/compression.md
   * - ss_cold
     - -14.23
     - -15.81
     - +8.91
     - runs/two_tone.md, runs/compression.md
   * - ff_cold
     - not run
     - -13.71
     - +12.23
     - runs/compression.md
   * - ff_hot
     - -9.06
     - -13.00
     - +9.43
     - runs/two_tone.md, runs/compression.md

The transistors' IIP3 is the worse of the two third-order products of two
tones of -35 dBm at 2.44 and 2.45 GHz. In amplify at tt the gain rises from
14.97 dB at -40 dBm to 15.98 dB at -20 dBm, because both stages expand, and
falls through 1 dB under its small-signal value at -13.74 dBm; read over 975
to 1000 ns instead, the gain at the levels around that point moves by at most
0.16 dB and P1dB is -13.98 dBm (runs/compression.md), more than the 0.1 dB
that would show the window settled (signoff/pending, p1db_window). Near the
compression point the d2 shunt of the mode cell clamps the output's crest,
so the swing is not set by the devices alone (signoff/pending, output_clamp).

Maximum input
~~~~~~~~~~~~~

The kit states its 1.8 V devices valid up to 1.95 V across any two
terminals. The largest input at which M1 to M4 and the three bypass switches
stay within it, from the same tones (runs/compression.md, interpolated
between the levels around the first crossing):

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Corner
     - Amplify (dBm available)
     - Bypass (dBm available)
   * - tt
     - -12.2
     - -0.9
   * - ss_hot
     - above -6 (highest level run)
     - +7.4
   * - ss_cold
     - above -6 (highest level run)
     - +8.0
   * - ff_cold
     - -21.1
     - below -10 (2.03 V at -10 dBm, lowest level run)
   * - ff_hot
     - above -6 (highest level run)
     - +7.1

In bypass the series switch and the input shunt have their gates at vdd and
their channels at 0 V, so at ff_cold (vdd 1.98 V) they stand beyond 1.95 V
with no signal, and at tt a tone of +8 dBm takes the series switch to
2.15 V. The row device_voltage_bypass is missed and open (signoff/pending).
The ratings hold with a 50 ohm source and load; a mismatched load raises the
output's swing.

Stage 2's common-source device M3 sets the intercept. The fitted cubic
terms put about nine tenths of the third-order term in stage 2, which stage 1
drives with about 11 dB of voltage gain, and most of M3's cubic term comes
from its floating well, which follows the signal at RF through the junction
capacitances of M3 and M4. A capacitor that holds the well at RF meets the
stretch row, but it is an RF tie and takes the tie isolation under its limit,
so it is not used (runs/iip3.md).

Package and grounds
-------------------

The amplifier has three ground pins. vss_in joins the others only on the board,
and vss_dec joins vss on the chip only through the 3 nH Ltie.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Pin
     - Carries
     - Bond
   * - vss_in
     - The degeneration coil and stage 1's cascode gate decoupling, no supply
       or bias current
     - 0.5 nH and 0.5 ohm, counted in Ls, with a tolerance of 0.2 nH either
       way
   * - vss
     - Stage 2, the bias, the core, and the rf_in pad's ESD
     - At most 0.75 nH for every package row; at 1 nH S11 over the
       tolerances rises to -7.86 dB at ss_cold and S21 falls to 10.14 dB at
       ff_hot
   * - vss_dec
     - The supply decoupling and the rf_out pad's ESD, joined to vss on the
       chip through the 3 nH Ltie
     - 0.5 to 5 nH for every package row; at 10 nH S22 rises to -9.7 dB at
       ss_hot, and stability and S11 still hold
   * - rf_in, rf_out
     - The RF ports, each with up to 0.15 pF of pad and ESD capacitance on
       the chip side of its bond
     - 0.4 to 1.0 nH, 0.7 nH nominal
   * - vdd
     - The supply, through an 8 nH choke on its way to the rail of the core,
       tanks and decoupling
     - 1 nH and 0.5 ohm from the board, as the specification sets it

A shared ground bond closes a loop through the whole amplifier. With one vss
bond of 0.5 nH the amplifier was potentially unstable at every corner (mu
about -0.98), and the decoupling's ripple current lifted the input stage's
ground, which cut the supply rejection to about 16 dB.

Return the rf_out pad's ESD to vss_dec and the rf_in pad's to vss. With the
rf_out pad on vss its current flows in the bond that stage 2's source
shares, and the amplifier oscillates near 5 GHz behind an inductive load.
With the rf_in pad on vss_dec a long decoupling bond made it potentially
unstable near 2.2 GHz. Both were seen before Ltie joined vss_dec to vss, and
neither was run again with it.

Every row of the specification is judged with the three ground pins on an
ideal ground, and the vss_in bond is part of Ls there too. The package
benches (benches/package.spice and benches/package_bypass.spice, on the board
of benches/board.spice) bond every pin: 1 nH and 0.5 ohm on vdd, 0.5 nH and
0.5 ohm on vss and on vss_dec, and 0.7 nH and 0.3 ohm on rf_in and rf_out
with 0.15 pF of pad on the chip side of each, returned as above. They hold mu
of at least 1 from 10 MHz to 20 GHz with RF bonds of 0.4, 0.7 and 1.0 nH, in
amplify and in bypass, and S11 over the vss_in and RF bond tolerances
together. The amplifier is then unconditionally stable at its board ports, so
any passive source and load keeps it stable, and a kick into a lossless 0.5
to 2 nH coil or 0.2 to 2 pF capacitor on rf_out decays (runs/real_board.md).
The largest vss and vss_dec bonds come from sweeps of that bench in
runs/package.md (made on commit caaaa91), each bond swept with the others at
0.5 nH. The earlier datasheet allowed a 1 nH vss bond and a 5 nH vss_dec
bond. With the RF bonds and pads the 5 nH vss_dec bond holds every package
row, because Ltie gives the tank a path to ground that the bond does not set,
but the 1 nH vss bond does not, and it stands open in signoff/pending. Its
figures at every corner:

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

The mode cell is drawn by layout/zinwa_mode.tcl with the same procedures,
about 102 by 122 um. The three RF switches, their gate drivers and the output
bleed run along its top edge, so that rf_in, rf_out, g1, s1 and d2 leave on
short tracks right above their devices. Below them are the mode gates and the
bias-good detector with its 8 pF delay capacitor and the 5 pF capacitor of
its supply-rise hold. ``signoff run
signoff/zinwa_mode.toml`` passes DRC and LVS on it and holds the bypass S21
of the extracted cell at -6 dB or more at tt, ss_hot and ff_hot. Place it
beside the core with the RF nets short, because its g1, s1 and rf_in wiring
adds to the input match.

.. figure:: figures/zinwa_core.png

   The drawn core and mode cell, side by side as a floorplan. The wiring
   between them is not drawn.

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
Fitted to the worse product, it lies within 0.9 dB of the transistors' worse
side at tt, ss_hot and ss_cold: -13.17 against -12.30 dBm at tt, -12.95
against -12.09 dBm at ss_hot and -14.15 against -14.23 dBm at ss_cold. At
ff_hot it gives -6.35 against -9.06 dBm, 2.7 dB optimistic (runs/two_tone.md,
made on commit caaaa91; model from the sign-off run of 10ac501). The
specification's stretch limit of -12 dBm is missed at tt, ss_hot and ss_cold,
and runs/iip3.md records six attempts at it.

The model's P1dB comes from a sweep of one tone at 2.44 GHz from -40 to
0 dBm available, interpolated between the two steps around a gain 1 dB under
that at -40 dBm. At tt it is -13.19 dBm and the transistors' -13.74 dBm
(0.55 dB apart; the model from the sign-off run of commit 10ac501, and the
transistors from runs/compression.md, made on commit 04ee712). Its quintic
terms are fitted from one tone near -12.5 dBm in each block bench, which
carries the mode cell, so it agrees with the transistors near that level;
elsewhere the memoryless polynomial is an approximation.

.. include:: tables/model.rst

Operating notes
---------------

- Keep the three grounds apart in the package, and on the die apart from
  Ltie between vss_dec and vss. Returning the decoupling to the vss_in pad
  makes the amplifier potentially unstable (mu 0.54 to 0.80 at tt, ss_hot,
  ss_cold and ff_cold in the package bench, on a scratch copy of commit
  caaaa91 with the planted ground fault applied).
- At the hot corners a well released far from its settled potential would
  take tens of microseconds to settle. The preset removes this, and
  bias-good holds the stages until the replica has settled after power-up
  and after sleep.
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
     - 4.89 mA
     - both stages: S21 14.8 dB at tt and 12.3 dB worst, S11 -18.6 dB worst,
       NF 3.41 dB at tt and 4.08 dB worst, IIP3 -13.2 dBm at tt and
       -14.2 dBm worst (model)
   * - Bypass
     - 1
     - 1
     - on
     - 0.36 mA
     - S21 -3.6 dB at tt and -4.88 dB worst, S11 -17.7 dB worst, IIP3
       +14.9 dBm worst; NF not measured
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
core and mode cell. A bypass edge
sends no burst above -59.7 dBm above 1 GHz to either port. After the return to
amplify the bias currents settle within 1.49 us and S21 is within 0.10 dB of
its .op figure.

Large signal and time to gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off's single tones on the transistors, the model's P1dB, and the
time from iref and en rising together to gain:

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB, amplify (dBm)
     - Largest device voltage there (V)
     - P1dB, bypass (dBm)
     - Largest device voltage, bypass, +8 dBm (V)
     - Time from iref and en to gain (us)
   * - tt
     - -13.74
     - 1.90
     - +10.75
     - 2.15
     - 146.8
   * - ss_hot
     - -13.65
     - 1.58
     - +8.96
     - 1.97
     - 146.0
   * - ss_cold
     - -15.81
     - 1.67
     - +8.91
     - 1.95
     - 154.1
   * - ff_cold
     - -13.71
     - 2.29
     - +12.23
     - 2.33
     - 138.4
   * - ff_hot
     - -13.00
     - 1.59
     - +9.43
     - 1.98
     - 103.5

The compression figures come from runs/compression.md (transistors, extracted
core and drawn mode cell, commit 04ee712), whose P1dB and device voltages the
model command of the sign-off run of commit 10ac501 gives again at the
precision of this table, and the time to gain from the sleep bench of signoff
sim on commit 73ae929. In bypass
at +8 dBm the supply current moves by at most 7 uA (ff_hot) from its figure
at -10 dBm.

.. figure:: figures/zinwa_mode.png

   Bypass round trip at tt (generated by ``make datasheet``). The series
   switch gate rises only after both cascode gates have fallen, and on the
   return the stages start within about 0.5 us and settle within 2% by the
   dotted line.

Bias-good falls within 0.31 us of the mirror current stopping and rises
102 to 154 us after it returns, by which time the replica well has settled.
en may rise together with iref: the stages wait for bias-good, and the enable
timer then releases the wells about 1 us after they start. The same holds
after power-up (Bias and enable, above) and after an iref dropout with en
high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sleep current
     - Wake-up
     - Preset error after release
     - Bias-good delay
   * - tt
     - 1.1 nA
     - 21.7 us
     - 15.4 mV
     - 145.6 us
   * - ss_hot
     - 3.4 nA
     - 0 (stays in band)
     - 8.9 mV
     - 144.6 us
   * - ss_cold
     - 4.4 pA
     - 69.0 us
     - 25.2 mV
     - 152.9 us
   * - ff_cold
     - 0.28 nA
     - 0.07 us
     - 33.0 mV
     - 137.4 us
   * - ff_hot
     - 0.10 uA
     - 4.3 us
     - 91.0 mV
     - 102.5 us

The wake-up is the time from iref on to the replica well within 0.1 V of its
final potential; at ss_hot the wake edge leaves it inside that band. It is
not the time to gain: the stages start only when bias-good rises, and the
supply current comes within 2% of its amplify value 103.5 to 154.1 us after
iref and en rise together (the sleep bench's gain_us, in the large-signal table
above). The
preset error is the farther p-well from its .op potential 100 ns after the
release, the worse of the release after sleep and the one after a 1 ms
dropout. The bias-good delay is read on the release after sleep. These come
from the sleep bench of signoff sim on commit 73ae929, on the extracted core
and mode cell (runs/wake.md keeps the attempts that led here).

You can drive the three pins in any order. runs/modes.md (``make records``)
toggles them one edge at a time in the orders below at tt, ss_cold and
ff_hot, and reads the mode after every edge, 30 us after it or 200 us after
iref rises. Every state reached is the one that the pins select, at every
corner, and the largest burst above 1 GHz at either port within 100 ns of an
edge is -69.4 dBm (tt). Where the stages start, the bias currents settle
within 2% in 1.30 us or less after the internal enable rises. Mode codes
are A amplify, B bypass, S standby and Z sleep.

.. list-table::
   :header-rows: 1

   * - Edges in order
     - Modes from the start, after each edge
   * - en, bypass, iref rise, then bypass falls
     - Z Z Z B A
   * - en, iref, bypass rise, then bypass falls
     - Z Z A B A
   * - bypass, en, iref rise, then bypass falls
     - Z Z Z B A
   * - bypass, iref, en rise, then bypass falls
     - Z Z S B A
   * - iref, en, bypass rise, then bypass falls
     - Z S A B A
   * - iref, bypass, en rise, then bypass falls
     - Z S S B A
   * - en, bypass, iref fall
     - B S S Z
   * - en, iref, bypass fall
     - B S Z Z
   * - bypass, en, iref fall
     - B A S Z
   * - bypass, iref, en fall
     - B A Z Z
   * - iref, en, bypass fall
     - B Z Z Z
   * - iref, bypass, en fall
     - B Z Z Z
   * - en, iref rise
     - Z Z A
   * - iref, en rise
     - Z S A

These come from the modes bench on the extracted core and mode cell, on the
commit that runs/modes.md names.
