Design failures
===============

Each note gives the failure, its cause and its fix. The figures of the notes up
to "The gmin rerun read rounding" come from the schematic, those
from "Drawn drain capacitance made the output negative" on from the extracted
core, all through ``signoff sim signoff/zinwa.toml`` or ``signoff run``.

Kit well diodes short the wells in DC
-------------------------------------

With the well areas given in square micrometres, the kit's pw2dn and ps2dn
diodes divide their series resistance by the area and leave about 1e-12 ohm
in series with each junction. The DC solution then loses the nanoampere well
currents in round-off, and the .op put both p-wells at 2 mV instead of about
0.44 V. Every deck now includes benches/welldiodes_rs.spice, which sets rs to
zero on the four junctions with altermod. The capacitance is unchanged.

Single-finger references do not mirror multi-finger devices
-----------------------------------------------------------

A reference of one 5 um finger carried 27% less current per micrometre than
M3 (24 fingers of 5 um) at the same bias, and stage 2 drew 2.69 mA instead of
1.9 mA. The model bins a single finger differently. Every reference and
cascode replica now has two 5 um fingers, and stage 2 mirrors at 12 to 1.

Stacked diode reference has no headroom
---------------------------------------

A diode-connected reference under a diode-connected cascode replica put the
cascode gate at about 1.43 V at tt and 1.6 V at ss_cold with 1.62 V, which
leaves no room for the PMOS mirror. The cascode gate now comes from its own
long narrow diode (L = 3 um) at 6.25 uA, and the replica Mc sits between the
mirror output and the reference Mr, whose gate is the mirror output. This
keeps the M1 drain about 0.39 V above vss at tt.

Mirror input left unconnected
-----------------------------

The PMOS diode of the mirror was first drawn on an internal node and not on
the iref port, so the amplifier drew no current. It is now on iref.

Gain ten decibels over the plan
-------------------------------

The first cut gave 25.0 to 28.4 dB of S21 over the corners, and a two-tone
run at tt gave an input intercept near -18.5 dBm. The stage 1 load was
about 510 ohm of res_high_po in parallel with the coil's own 1.5 kohm, and
stage 2 ran at 1.9 mA. Rd1 is now 5.73 um by 1.8 um (about 170 ohm), which
takes the gain out ahead of stage 2, and stage 2 runs at 1.13 mA from 15
mirror units. S21 is 18.7 dB at tt and 15.9 dB at ff_hot. A lower Rd1 alone
cost noise figure faster than it cut gain, so the last 2 dB came from stage 2.

Preset node left undriven
-------------------------

The start-up switch first tied each well to a node that nothing drove, so
enable coupled the wells up by about 0.2 V and the hot corners then drifted
back over tens of microseconds. A scaled copy of the stage cannot help if it
starts at enable, because its own well is just as slow. The replica in
zinwa_bias (a 1/36 copy of M1 and M2 with its cascode references, in its own
tub) therefore runs from iref whether or not en is high, and two PMOS-input
followers drive vpre1 and vpre2 from its well. The released wells now land
within 70 mV of their .op potentials at every corner.

gmin sets the wells at the fast corners
---------------------------------------

At ff the model cards give no impact ionisation current at all (isub of M2
reads exactly 0), so each well floats on junction leakage alone. At ff_cold
that leakage conductance is about 0.1 pS, and the default gmin of 1e-12 S on
13 junctions held pw1 at 0.32 V against 0.17 V at a gmin of 1e-17 S. Every
run now sets gmin to 1e-17 S through the configuration, and the wells bench
reruns its .op at 1e-18 S to show that the wells no longer move.

Forced wells read S21 high
--------------------------

A voltage source on a well also grounds the well at RF, which raised S21 by
about 2.5 dB in the first forced-well runs. The wells bench now forces each
well through 1 H, and its own row (well_forcing) checks that the forced run
at the .op potential reproduces the free S21.

Hand-run decks disagreed with the sign-off
------------------------------------------

A deck run by hand without signoff's start-up file read S21 1.5 dB lower
and the ff_hot wells 170 mV higher than `signoff sim`. The start-up file sets
ngbehavior to hsa, which changes how the kit's parameters are read. Every
design run is now made through `signoff sim`, or with the same start-up file.

Failed measures reused the previous plot
----------------------------------------

When a second sweep in one deck failed, ngspice kept the first sweep's plot
current, and the next meas read the first well's currents under the second
well's name. Each sweep now writes its own vector names, and the wells
measurement checks that every analysis made a plot of its own before it
prints a figure.

The gmin rerun read rounding
----------------------------

A vector expanded into a variable with "$&" keeps six significant digits,
about 1 uV on a well near 0.45 V. The gmin rerun compared its wells with such
a copy of the first .op, so at tt it read 0.00027 mV, which was the rounding
and not the well. The shift is now taken against the first .op plot's own
vectors. On the schematic, `signoff sim signoff/zinwa.toml wells --corner
tt,ff_cold --samples 0` now reads 1.6e-8 mV at tt and 0.16 mV at ff_cold, as
before.
Because so small a figure looks like a missing unit prefix to signoff, the wells
bench lists gmin_shift_mv as printed in mV.

Drawn drain capacitance made the output negative
------------------------------------------------

The first extraction of the drawn core put about 20 fF between the drain and
source of M4, mostly between the alternate diffusion stripes and their
straps. The common-gate device then gave the output a negative resistance
from 10 to 20 GHz (S22 up to 1.005 in magnitude at 17 GHz, mu' -1.004 at tt), which the
schematic, without wiring capacitance, never showed. An RC snubber of about
170 ohm and 0.1 pF from d2 to vdd (XRsn, XCsn in zinwa_lna) damps that band
and costs about 0.7 dB of S21 in the band.

Gate wiring detuned the input match
-----------------------------------

The drawn g1 net carries about 0.3 pF of wiring (its trunk to Cex and the
gate feed, and the strap over M1), and S11 rose from -17.6 dB to -9.5 dB at
tt with the 6.8 nH gate coil. The coil is now 5.3 nH, which brings S11 back
to -14 dB at tt and -13 dB at the worst corner on the extracted core.

Drain tracks ran beside the gates
---------------------------------

In the first routing every port ran on a track to the trunk column on the
right, so d2 lay beside g2 and cas2 for about 100 um (7 fF). Nets that stay
in one channel, the RF drains among them, now keep a short track and carry
their port label there, and the channel above the tubs is ordered so that
supply and cascode tracks lie between the gates and the drains.

Extracted fingers did not converge at ff_cold
---------------------------------------------

Magic extracts every finger as a device of its own, and the free-well .op of
that netlist failed at ff_cold through every homotopy, while the schematic
and the same fingers merged as nf devices converged (pw1 0.179 V). The
benches that allow it then fell back on a transient operating point, with
the wells near 0.5 V. Every row now runs on the extracted core with its
parallel fingers merged (scripts/merge_fingers.tcl), and the configurations
name that netlist as the extracted view.

Enable kicked the replica through the wiring
--------------------------------------------

On the first extraction of the drawn core the released wells landed 180 to
290 mV above their .op at ff_hot and ff_cold, and preset_gain_shift read
0.76 dB at ff_cold. The replica well sat at its .op until en rose, and 0.25 V
higher from then on. The en track and trunk ran beside those of dnwq (34 fF).
The well nets now take the far side of the resistor channel and the first
trunks of the spine, with the supplies between them and the enable nets, and
the released wells land within 59 mV. The replica's M1 and M2 copies also
run at 1/18 of the stage now, which keeps their current densities equal to the
stage's (runs/preset_replica.md).

Two-finger references spread the stage currents
-----------------------------------------------

Under mismatch at tt one of ten samples drew 3.55 mA in stage 1, 14% above
its typical 3.11 mA, and another drew 0.99 mA in stage 2. The two 5 um
fingers of Mr1 and Mr2 set a spread of about 5%. Both references and their
cascode replicas now have four fingers and carry 187.5 uA from 30 mirror
units, so the stages mirror at 18 and 6 to 1. The ten samples now lie within
2.93 to 3.29 mA and 1.10 to 1.22 mA, for 0.19 mA more supply current.

Stage 2 expansion held the intercept under -12 dBm
--------------------------------------------------

The first model fit put IIP3 at -12.31 dBm at tt, under the specification's
-12 dBm stretch limit. Stage 2 expands (its fitted gm3 is positive) and
stage 1 drove it with 12 dB of voltage gain. Rd1 went from 5.73 um by 1.8 um
(about 170 ohm) to 1.5 um (about 142 ohm), for 0.8 dB less S21 and 0.15 dB
more noise figure at ff_hot, and the transistors' intercept at tt rose from
-13.85 to -13.18 dBm (runs/two_tone.md). The row is still missed, and
runs/iip3.md records the attempts.

Single-tone fit overstated the intercept
----------------------------------------

The first fit took each stage's cubic term from the gain of one 2.44 GHz tone
at two amplitudes. That model gave -11.62 dBm at tt and -4.10 dBm at ff_hot,
while the transistors' two-tone bench gave -13.18 and -9.02 dBm on the worse
side. The transistors' products differ by 4 to 7 dB between the two sides,
which a single tone cannot show. Each block bench now runs the two-tone
transient of the transistor bench, and the cubic term follows the worse
product. The model then lies within 0.7 dB of the transistors' worse side
(``signoff sim signoff/zinwa.toml model``, ``make records``).

One vss pin made the amplifier unstable in a package
----------------------------------------------------

With vss behind one bond of 0.5 nH and 0.5 ohm and the ports on the board
ground, mu fell to -0.97 to -0.99 at every corner and S11 rose to -0.7 to
-4.1 dB, because the decoupling's ripple and the stages' signal currents
shared the bond with the input stage. The amplifier now has three ground
pins that join only on the board: vss_in for the degeneration coil alone,
vss for the core and stage 2, and vss_dec for the decoupling. The package
bench holds mu, S11, S21 and the supply rejection there at every corner.

Package S11 missed the bond tolerance
-------------------------------------

With Ls at 1 nH in all (a 0.5 nH coil and the 0.5 nH vss_in bond), the input
resistance in the package was 26 ohm at tt, against 35 ohm with ideal
grounds. Stage 2's current through the vss bond moves the core ground, to
which stage 1's cascode and gate filter capacitors return (in scratch runs at
tt, returning Cc1 or Cf1 to an ideal ground took back 1.2 or 0.7 dB of S11).
With the vss_in bond 0.2 nH shorter, S11 reached -7.96 dB at tt and
-7.61 dB at ss_cold. The coil is now 0.8 nH, so Ls is 1.3 nH, and S11 over
the bond tolerance is -10.4 dB at worst (ff_cold). This costs about 0.75 dB
of S21 and 0.2 dB of noise figure at ff_hot (4.02 against 3.81 dB). Returning the stage 1 bias
capacitors Cc1 and Cf1 to the vss_in pad instead gave -10.2 dB at tt with
the 1 nH coil and no loss of gain, but it needs a new core port and brought
mu' down to 1.0006, so it was not taken.

Tank supply filter did not raise the package rejection
------------------------------------------------------

With three grounds the supply rejection in the package was 31.6 to 33.1 dB,
under the 35 dB budget. A 4 nH coil from vdd to a tank rail with a 65 pF
bank to vss_dec did not help (30.4 to 32.2 dB), because the ripple current of
the main decoupling moves the vss_dec pad, and the bank follows that pad. The
same bank returned to vss made the amplifier potentially unstable (K 0.6 at
tt, -0.04 at ff_cold). A 4 nH choke now runs from the vdd pin to a rail that
feeds the whole die, core and decoupling included, so little ripple current
reaches vss_dec, and the package rejection rose to 43.5 to 45.4 dB. The choke
was then raised to 8 nH for the tie isolation (runs/tie_isolation.md), which
gives 48.3 to 50.2 dB for 51 mV of DC drop in the coil's loss resistance.

The output match cannot stay under -10 dB across the cap corners
----------------------------------------------------------------

S22 at 2.44 GHz was -6.1 dB at ss_hot with ideal grounds. The output tank's
coil (Q of 12) sets the loaded Q of the match near 6, and the MIM corners
move the tank by about 3 to 4%, so no pair of Ct2 and Cout keeps S22 under
-10 dB at every corner. A sweep of both put the best balance at 14.5 um and
16.5 um, with S22 at 2.44 GHz of -12.5 dB at tt and -7.8 dB at ss_hot. A
resistor across the tank to halve the loaded Q would cost about 3 dB of S21,
and the package S21 row at ff_hot (12.9 dB against 10.5 dB) would not hold.

Stage 2's floating well raises its third-order products
-------------------------------------------------------

More stage 2 current did not lower stage 2's cubic term, although a DC
sweep of M3 alone puts its zero between 1.4 and 2.0 mA. In the amplifier's
stage 2 block bench the worse product stayed at -45 dBc at ss_cold from 1.15
to 1.84 mA, where a copy of stage 2 with its well on a fixed potential fell
to -62 dBc near 1.4 mA. The floating p-well follows the signal through the
junction capacitances of M3 and M4, and its body effect adds a cubic term
that no bias current cancels. Tying the well at DC did not help, and holding
it at RF did: four 30 um MIM units from pw2 to vss (about 7 pF) met the
stretch intercept at every corner (-11.95 dBm at ss_hot, model). But the
same capacitor shunts the supply path into the well of a copy with
conventional ties, and the stretch row tie_isolation fell from 7.24 to
0.86 dB at ff_cold (one unit: 2.44 dB). A well held at RF is an RF tie, so
the bypass is not kept and the intercept row stays open (runs/iip3.md,
attempts 4 and 5).

A well bypass drawn in the core's capacitor row cost noise and input match
-------------------------------------------------------------------------

The bypass of the note above was first drawn as four MIM units in the core's
capacitor row, with pw2 on a track of the channel that also carries g1 and
s1. On the extracted core the noise figure at ff_hot rose from 4.04 to 4.30
dB, S21 at tt fell by 0.55 dB, and S11 in the package over the vss_in bond
tolerance rose from -10.2 to -8.3 dB at ss_cold, its worst corner, against
the same four units as a lumped part. The coupling of the pw2 track to the input nets is the likely
cause, but it was not isolated. A capacitor on a floating well belongs beside
its tub, away from the input nets, and the core is drawn as before.

A slow wake-up node broke the free-well operating point at ff_cold
-----------------------------------------------------------------

The first bias-good detector charged a MOS capacitor from a trickle of tens
of nanoamperes off the mirror, so that bias-good rose 31 to 72 us after iref
returned. With it, the .op of the extracted core with free wells failed at
ff_cold in the wells bench, and the model's block benches needed a fallback
to converge. Removing the trickle, the capacitor or the reset device alone
did not help. Only taking the delay out did, and so did holding its reset
gate at a fixed level. The delay node sets the internal enable through a
chain of gain, so the solver must move the whole amplifier on the current of
a node that it barely drives. Bias-good then followed the mirror current
directly, and the wake-up delay was taken up again below.

A delay node that a trickle pulls up broke the forced-well sweeps
-----------------------------------------------------------------

The second delay charged an 8 pF capacitor up from two long PMOS off the
mirror, with a latch to vdd. The sleep rows held at every corner, but the
forced-well sweeps of the wells bench found no operating point at ff_cold,
even though the same devices with bias-good taken from the mirror sense
converged. gmin pulls every node towards vss, and a node that only a trickle
pulls up flips the internal enable, and with it the whole amplifier, late in
the gmin steps. The delay now runs the other way: a trickle sink empties the
capacitor, and the delay node rests at vss in amplify mode, where gmin also
pulls it (runs/wake.md).

The wake edge threw the replica well out of its band
----------------------------------------------------

When iref returns, the depletion charge of the replica's gates lifts its
small tub by about 0.33 V within 0.1 us. At ff_cold, where the well relaxes
over about 1 ms, it stayed 0.19 V above its .op for the whole run, and the
wake-up time was refused. A 0.6 pF MIM capacitor from the replica well to vss
cuts the step to under 0.1 V at the fast corners; at tt and ss_cold, where
the step had carried the well towards its final potential, the bias-good
delay now gives it the time to charge.

Stacked gates and the bypass switches moved the cold fast operating point
-------------------------------------------------------------------------

Gates whose series devices are both off in amplify mode left nodes held by
leakage alone, which at ff_cold is comparable with gmin. The stage 2 block
bench of the model then reported failed dynamic gmin steps. The cascode
detector and the switch decode are now ratioed gates with parallel inputs.

A wider core lengthened the input tracks
----------------------------------------

The replica well's capacitor first went at the end of the MIM row, which made
the core 22 um wider and moved the trunks on the right with it. Every track
that runs to them grew, g1 gained about 10 fF to its neighbours, and S11 in
amplify rose by 0.4 dB at tt, past its limit of 1 dB from the figure before
the modes at tt, ss_hot and ss_cold. The capacitor now ends the resistor row,
on the pwq track that Rfq already has, and the core keeps its width.

The forced-well sweeps ran out of Newton steps at ff_cold
---------------------------------------------------------

With the capacitor moved, the DC circuit was the same, but one point of the
forced pw2 sweep of the wells bench found no operating point at ff_cold.
Every point had fallen back on gmin stepping, because the default limit of 50
Newton steps for a sweep point is too few for the free wells to follow a
2 mV step. The wells bench allows 200 steps; the tolerances are unchanged.

The model fit refused operating points that gmin stepping had found
-------------------------------------------------------------------

The model fit voided a block log on any line that said "failed", and ngspice
writes "Dynamic gmin stepping failed" when it falls back to true gmin
stepping, which then completes. At ff_cold the faulted copy of the stage 2
tank in the fault check hit this, so the fault was never judged, and more
iterations for each gmin step in the block benches only moved the problem.
The two ways agree: at ff_cold the wells of the normal and faulted circuits
came out within 0.1 mV whether dynamic or true gmin stepping finished. The
fit now voids a log only when a failed stepping is not followed by a
completed one before the next figure, and the benches run with the default
iterations.

The bypass switches cost the amplify input match
------------------------------------------------

The off series switch and the g1 shunt add capacitance to rf_in and g1, and
S11 in amplify rose by up to 1.6 dB at tt on the extracted core. Smaller
switches (50 um series, 20 um shunt) and a gate coil of 5.35 nH instead of
5.3 nH bring every corner back within 1 dB of its figure before the modes,
at a cost of about 1 dB of bypass S21 (-4.95 dB at ss_hot).

The drawn series switch took mu under 1
---------------------------------------

With the mode cell drawn and extracted, mu fell to 0.998 near 0.21 GHz at
ff_hot (mu' 0.977 down to 10 MHz) in the stability and package benches,
where the schematic mode cell gave 1.0006. The source and drain bars of the
50 um series switch cross each other's fingers and couple rf_out to rf_in by
8.4 fF, about four times the feedthrough of the schematic device. Below
1 GHz Cout blocks the output port, so the output is nearly lossless there
(|S22| 0.9993 at 0.21 GHz, where the supply choke and the decoupling
resonate), and that small feedthrough is enough. A 5 kohm res_high_po bleed
from rf_out to vss in the mode cell loads the output below the band and
costs about 0.03 dB of S21 at tt. mu is now at least 1.012 at every corner in
both benches (``signoff sim signoff/zinwa.toml stability package`` on the
extracted core and mode cell).

The bypass switches closed in sleep
-----------------------------------

The edge-order record showed that with en and bypass high and iref off, a
state whose pins select sleep, the series switch closed and joined rf_in to
rf_out, because the switches were decoded from en and bypass alone. The
mirror sense ok now enters the same gate, so the switches open within tens
of nanoseconds of iref stopping and close again as soon as it returns,
without the wake-up delay. Every order of runs/modes.md now passes through
the selected mode after each edge at tt, ss_cold and ff_hot.

Standby had no operating point at ss_cold
-----------------------------------------

With the mirror sense added in the middle of the bypass gate's n-channel
stack, en and bypass low left both inner nodes floating together between two
off devices. At ss_cold the wells bench's start-up transient, which begins in
standby, found no operating point (gmin stepping and source stepping both
failed), and four of its rows gave no value. The mirror sense now sits at the
foot of the stack and en at its head: in amplify mode one inner node is tied
to the gate's output and the other to vss, and in standby only one node
floats, as in the two-input gate before it. ``signoff sim signoff/zinwa.toml
wells --corner ss_cold`` then meets every row.

The rf_out pad's return made the amplifier oscillate
----------------------------------------------------

With the RF pins bonded (0.7 nH, 0.3 ohm) and 0.15 pF of pad and ESD
capacitance from each pad to vss, mu fell under 1 between 4.2 and 5.8 GHz at
every corner and a lossless 1.4 nH load on rf_out oscillated near 5.3 GHz.
Returning Cc1 and Mb1 to the vss_in pad, or damping Cc1 and Cc2 with 17 ohm,
left mu under 1. Moving the rf_out pad's return to vss_dec alone made every
corner stable, because its current had flowed in the vss bond that stage 2's
source shares. The rf_in pad's return then stays on vss: on vss_dec its
current flows in the decoupling bond, and a 5 nH decoupling bond took mu
down to 0.67 near 2.2 GHz at ss_cold. The package bench now bonds both RF
pins with these returns, and the datasheet states them.

The output match moved by more than the band
--------------------------------------------

Behind the RF bond and pad, S22 was -7.0 dB at ff_cold and -9.0 dB at ss_hot,
because 88% of d2's tuning was MIM and the coil's Q held the match's loaded
Q near 6. A shunt load on d2 alone met S22 but took the package S21 at ff_hot
under 10.5 dB. A 6 nH coil now needs only a 5 um Ct2 beside Cout, a 580 ohm
res_high_po (Rsh) halves the loaded Q, and Rd1 went from 1.5 um to 2.25 um
long to move about 2 dB of gain from stage 2 to stage 1. The longer Rd1 cost
about 0.6 dB of S11 in the package through M1's gate-drain capacitance, so
Ls went from 0.8 to 1.1 nH and Lg from 5.35 to 5.5 nH, which centre the input
on the bonds.

The vss bond moved the input match
----------------------------------

With the RF pads, a 1 nH vss bond took S11 over -8 dB at the nominal bonds
(-7.0 dB at ff_cold), because Cc1 and Mb1 returned to vss and stage 2's
current in that bond became M2's gate drive. They now return to the vss_in
pad through a new core port. On that return alone, the vss_in bond left M2
with an inductive gate and mu fell to 0.94 near 14 GHz at ss_hot, so a 10 um
Cc1h from cas1 to vss now holds the gate above the band. The vss bond may
reach 0.75 nH with S11 under -8 dB over both bond tolerances, but at 1 nH mu
falls to 0.85 near 4.2 GHz at ss_cold, so the datasheet's 1 nH is withdrawn
(runs/package.md, runs/real_board.md).

The cascode gate's two returns resonated across the ground bonds
----------------------------------------------------------------

With Cc1 on the vss_in pad and Cc1h on vss, the two capacitors in series sit
across the 0.5 nH vss_in bond (and the vss bond, where there is one) and
resonate with it near 11 GHz. Above that resonance the pad_in node, which
M1's source returns to, turns capacitive, and a capacitive source gives M1's
gate a negative resistance. On the die bench, whose grounds have no RF bonds,
mu fell to 0.80 at ff_cold on the sign-off sweep and to 0.59 on a 10 MHz grid,
and in the conventional-tie bench, with the vss bond in the loop, to 0.76,
while the package bench, whose RF bonds and pads load the input, stayed above
1. A larger Cc1h moved the resonance down and deepened it (mu under 0 at
20 um). A resistor in series with Cc1h damps the loop, but only from about
200 to 600 ohm with the vss bond in it: the 0.35 um res_high_po's least value,
about 1.5 kohm, held the die bench and not the conventional-tie bench, and
drawn in the resistor row its tracks ran beside cas1 and the replica well,
whose kick took the preset error at ff_hot to 120 mV. Rh is now a 1.41 um
wide res_high_po of about 440 ohm at the end of the capacitor row: mu on a
10 MHz grid from 4 to 16 GHz is 1.17 or more at every corner in the die and
conventional-tie benches, and Cc1h still holds the gate at 14 GHz. At 50
points a decade the stability sweeps saw the dip at ff_cold alone, so the die
and package benches now sweep 200 points a decade (1.2% steps).

The forced-well sweep lost its second well at ff_cold
-----------------------------------------------------

With Rh in place, the record of the forced-well sweeps found no operating
point past 0 V in the second well's sweep at ff_cold, where each point fell
back on gmin stepping and then source stepping. The wells bench had met the
same limit before. The well sweep bench now allows 200 Newton steps a point
as the wells bench does, with the default tolerances, and the sweep runs to
0.7 V.

The decoupling bond set the output match
----------------------------------------

The stage 2 tank, Ct2, Rsh and Csn return to the rail, and the rail's only
RF ground was the 65 pF of decoupling on vss_dec, so the vss_dec bond sat in
series with the output match. S22 held -10 dB with a bond up to 1 nH and
rose to -8.3 dB at 2 nH and -5.2 dB at 5 nH (ff_cold), where the datasheet
had allowed 5 nH. Returning the decoupling to vss made S22 independent of
that bond, but no retune of Ld2, Ct2, Cout and Rsh brought it under -8.8 dB
at every corner, and the package supply rejection fell by 10 to 14 dB; returning it
through an on-chip coil to vss did no better than -9.4 dB. That suggests
that the output match was centred on the bond's inductance and on its return
through the board to stage 2's source, which was not analysed further. vss_dec now reaches vss on the chip through a 3 nH coil as
well as its bond, so the tank's ground path is the coil and the bond in
parallel, and Ld2 is 5.75 nH to centre the match on it. S22 holds -10 dB for
vss_dec bonds of 0.5 to 5 nH at every corner, with the vss bond up to
0.75 nH (runs/real_board.md).

The wells bench lost its operating point at ff_cold with the tie
----------------------------------------------------------------

With Ltie in place, the first sign-off run found no operating point at the
first point of the forced-well sweep at ff_cold: dynamic gmin stepping, true
gmin stepping and source stepping all failed, and four rows and the well
potentials gave no figure there. At DC the tie only adds a branch between
two grounds, so the circuit's solution is the one before, and that first
point converges when it may take more than the default 100 Newton steps. The
wells bench now allows 500 (itl1), and gives at ff_cold the figures of the design before the
tie to three digits. The same run found that two planted faults, which edit
zinwa_passives, no longer applied to the changed file; they were made again
from it, and a scratch copy with each applied still shows the slip (S21
4.7 dB lower at tt; mu 0.54 to 0.80 in the package).

Raising stage 2's cascode gate moved its well off the preset
-------------------------------------------------------------

M4 stands off about 1.35 V at rest, cas2 being a diode of L = 3 um, so near
the compression point its drain to source voltage nears the kit's 1.95 V
while the d2 shunt PMOS of the mode cell, whose gate and n-well are on the
rail, clamps the crest (P1dB about -13.9 dBm at tt). Mb2 at L = 14 um put
cas2 about 0.55 V higher, M4 then stood off about 0.9 V, compressed through
its trough first, and P1dB at tt rose to -11.26 dBm with every device under
1.76 V at that drive. But with less drain voltage M4's impact ionisation
fell, and pw2 settled near 0.24 V at tt where the replica that presets both
wells sits near 0.44 V: the sign-off run of that design (commit 9a3c493, the
spec checks alone) missed the preset rows, 187.5 mV under mismatch and
182.8 mV after sleep against 100 mV. Mb2 went back to L = 3 um. Moving the
swing to the devices needs a preset that follows stage 2's own well, which
the replica of stage 1 is not (signoff/pending, output_clamp).

The single-tone deck probed ports by their inner names
------------------------------------------------------

The first run of the single-tone deck probed d1 and d2 as v(xdut.d1) and
v(xdut.d2). In the block that the deck instantiates they are ports, tied to
the deck's own nets d1 and d2, so those names did not exist. ngspice printed
an error for each expression and went on, and the peaks that it printed
after them were copies of other devices' peaks. The model command's reader
refuses any log with an error, so no figure was taken from that run. The deck
now reads v(d1) and v(d2).

The bypass switches stand beyond 1.95 V
---------------------------------------

The series switch and the input shunt have their gates driven to vdd with
their channels at 0 V in bypass, and the d2 shunt PMOS its gate at 0 V with
its channel at the rail. At ff_cold, where vdd is 1.98 V, each exceeds the
kit's 1.95 V with no signal, and at tt a tone of +8 dBm takes the series
switch's gate to source voltage to 2.15 V, because its gate follows the
channel only in part. Biasing the channels up behind DC blocks, clamping the
gates, and holding the cascode gates up in bypass each moved the failure to
another device or cost bypass S21, compression or current (runs/compression.md).
The row device_voltage_bypass stays open in signoff/pending.

A tone of +16 dBm in bypass stopped the transient
-------------------------------------------------

The first compression record ran bypass up to +16 dBm. At ss_hot that level
stopped at 57 ns with a time step too small at pw1, whose junctions the input
network drives hard there, and the measurement refused the run. Every
corner's bypass gain has fallen by more than 1 dB by +14 dBm (by 3.4 dB at
ss_hot), so the sweeps now end at +14 dBm.

The wake-up delay read as expired at power-up
---------------------------------------------

Every bench started from an operating point with the supply up, so none showed
a power-up from 0 V. Run from 0 V with no operating point, bias-good rose 0.10
to 0.13 us after the supply started, because the delay capacitor returned to
vss and its node started at 0 V, which the detector reads as expired. The
reset that fills the capacitor acts only while the mirror sense is low, and
that never happens when iref rises with the supply. With en rising with the
supply, the stages started at once and the start-up switches opened about
1 us later on a replica well at 0.11 to 0.13 V: S21 at the released wells was
0.78 dB from its .op figure at tt and 1.15 dB at ss_cold, and at tt the
stage 1 current left its 2% band last 5.92 us after the stages started. With
en raised 50 us after the supply, ss_cold still gave 0.85 dB, because the
replica well takes about 100 us to come within 0.1 V of its potential there
(powerup and powerup_late benches, extracted core and mode cell, commit
e158f60). The capacitor now sits between the delay node and the rail, as a
p-channel device in accumulation in an n-well of its own, so a discharged
capacitor reads as not ready and the delay runs from the first iref current
after power-up. The trickle's diode went from 2 to 3 um, so that the delay
outlasts the replica's settling at the cold corners.

The delay capacitor's n-well joined the rail to vss at RF
---------------------------------------------------------

With its gate straight on the rail, the accumulation capacitor coupled the
rail to its n-well, whose 0.18 pF to the substrate then joined the rail to vss
at RF. At tt the conventional-tie bench's isolation fell by 1.3 dB and the
package S22 moved by 0.5 dB against the earlier design (signoff sim on the
extracted cells). A 10 kohm res_high_po (Rcg) now joins the gate to the rail.
Only the trickle's current of about 45 nA flows in it while the delay runs,
so the delay does not change, and the same figures move by 0.08 and 0.01 dB
at tt and by 0.13 and 0.01 dB at ff_cold.

The function bench ran out of time beside the single tones
----------------------------------------------------------

The function bench's 6.5 us tone at 2.44 GHz, at a 10 ps step, takes 18 to
20 minutes alone at tt. The model command starts the single tones of every
level at once at each corner, so in the spec stage several tens of ngspice
runs share the eight cores, and in the sign-off run of commit bd4ab99 the
function bench had not finished at tt after the default 30 minutes, so
function_typ and function gave no value. The powerup bench takes about 30 s
a corner there and was not the cause. The bench now has 90 minutes, as the
model command has.

CI ran past its two hours
-------------------------

After the power-up benches, CI on the landing machine stopped at its limit of
7200 s: the spec stage of ``signoff run signoff/zinwa.toml`` took 4052 s, and
the fault stage had not ended. The function bench ran 6.5 us of transient at a
10 ps step, about 16 minutes of one core a corner. The model command ran its
two block benches one after the other, each with two 300 ns transients at a
2 ps step (about 12 minutes of one core a block), and the bypass tones of its
corner beside them, so no corner took less than about 25 minutes however many
cores were free. The fault stage2_tank_copied runs the model rows at every
corner with two jobs, and in a clean-clone CI run of commit 9f3a3b5 it was
still running after 50 minutes. The function tone now starts at 3 us, 2.8 us
after enable, where the gain at tt reads 15.047 dB (signoff sim) against
15.040 dB from the tone at 6 us in the sign-off run of commit 10ac501. The
block benches' four transients (benches/model_input_tone.spice and
benches/model_gain_tone.spice) run as jobs of their own beside the
small-signal decks, with the same figures. The bypass tones are a bench of
their own (bypass_tones), which the model fault does not run. The long
transients (the function bench, the single tones and the block transients) use
the KLU solver, which took 21 to 57% less processor time than the default
solver in the runs compared at tt, with the same figures to four digits. KLU
is not set for every bench: from 0 V at ff_cold the power-up transient had not
ended after eight minutes with it, against about 30 s with the default solver,
and the mode and bypass benches took only 6 and 12% less. The rows of the
longer benches now come first in signoff/zinwa.toml, as signoff starts the
benches in the order in which the rows first name them; in the run of commit
af7d023 the mode and bypass benches started last and ran alone for the last
12 minutes of the spec stage.

The wake-up delay ran out on a slow supply ramp
-----------------------------------------------

The power-up benches ramped the supply in 0.2 us and took iref from an ideal
source. On a ramp of 0.5 ms, with iref from a sink whose current falls away
below about 0.2 V at the pin, the mirror sense rose near 1.1 V of supply at
ss_cold (about 345 us into the ramp), and from then the trickle emptied the
delay capacitor while the supply still rose, so the stages started 44 us
after the supply reached 1.62 V. The replica well charges from its own
devices' leakage and impact ionisation, which are small while the supply is
low, so it had not settled: the wells were preset 217 mV under their .op
potentials, and S21 at the released wells was 0.633 dB from its .op figure
(0.765 dB on a 0.6 ms ramp, 0.578 and 0.514 dB with en 50 us after the
supply; powerup bench on the extracted core and mode cell, commit ed2878b). The replica settles about 150 us after the supply
stops rising, however long the ramp, so a delay counted from the first iref
current is too short whenever most of it runs on the ramp. The mode cell now
holds the trickle while the supply rises: the rail's slope drives a 5 pF
capacitor into a diode whose copy opens a switch in series with the trickle.
A first hold, a p-channel diode on a capacitor to vss whose copy pulled the
delay node up, gave no operating point at ff_cold and ss_cold in the powerup
bench's .op, because gmin pulls the diode's node down and so turns the
pull-up on; the kept hold acts through an n-channel diode whose node sits at
vss, where gmin pulls it, and it only stops the trickle, which the
operating point does not need.
