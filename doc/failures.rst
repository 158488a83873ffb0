Design failures
===============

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
