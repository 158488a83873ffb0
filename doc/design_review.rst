Design review
=============

The plan was reviewed before design work. This table keeps each finding, its
fix and the test or run that covers it now. "Open" means that the test or run
does not exist yet, and the row or part is listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Impact ionisation in M2 and M4 sets the wells, and a well preset to vss
       steps the body by about 0.45 V after release.
     - Serious
     - Preset each well to a replica of its settled potential. A first
       schematic .op puts pw1 at 0.44 V and pw2 at 0.46 V at tt, and S21 at
       2.44 GHz moves 0.54 dB between wells forced to 0 V and to 0.44 V.
     - Open: the replica, the wells bench and the forced-well records.
   * - R2
     - A drifting well moves the M1 drain and the stage current.
     - Serious
     - Cascode references Mr and Mc in each stage's well (zinwa_bias), gate
       feeds of about 10 ns.
     - Open: the startup bench.
   * - R3
     - gmin_ratio read from device conductances is exactly 1.
     - Serious
     - Slope of the net current into each forced well pair.
     - Open: the wells bench.
   * - R4
     - Too little supply decoupling for rejection and for the loop through
       both tanks.
     - Serious
     - Tank capacitors return to vdd, 72 pF of undamped MIM decoupling in
       zinwa_lna.
     - Open: the supply and kick benches.
   * - R5
     - Gain falls more than planned between tt and the corners.
     - Serious
     - 27.7 dB at tt. At most half of each tank in MIM.
     - sparam bench at every corner: 25.0 dB worst, at ff_hot.
   * - R6
     - The noise bench counts the output termination.
     - Serious
     - Noiseless output termination, source at 290 K.
     - NF measurement tests on a known attenuator (tests/measure.test). The
       noise bench is open.
   * - m1
     - The conventional copy ties its wells to an ideal vss.
     - Minor
     - Tap resistance and a shared vss return in both copies.
     - Open: the conventional bench.
   * - m2
     - The noise split added decibels.
     - Minor
     - Noise kept as noise-factor terms.
     - None needed.
   * - m3
     - A tone from enable costs about 590,000 steps a corner.
     - Minor
     - The tone starts at 6 us, with 10 ns steps before it.
     - function bench, about 90 s a corner.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Status
   * - The preset gain-shift run must force the well potentials that the
       startup transient shows just after the switch opens, and print them.
     - Not built yet. The wells bench and the replica are listed in
       signoff/pending with this rule.
   * - Rows that hold on the extracted core are judged only in a schematic
       configuration.
     - Not built yet. A configuration of kind analog for zinwa_core, with
       DRC, LVS and the extracted rows at every corner, comes with the layout
       and is listed in signoff/pending.
   * - Hot operation at 1.98 V is never run.
     - Not built yet. The ff, 1.98 V, 85 C corner for the wells, startup and
       sparam benches is listed in signoff/pending.
