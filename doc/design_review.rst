Design review
=============

The plan was reviewed before design work, and the first schematic landing
was reviewed again. This table keeps each finding, its fix and the test or
run that covers it. Unless a row says otherwise, every figure comes from the
extracted core (the drawn zinwa_core with its fingers merged) in ``signoff
run signoff/zinwa.toml`` of the landing that added the ground pins, over the
five corners.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Impact ionisation in M2 and M4 sets the wells, and a well preset to
       vss steps the body by about 0.45 V after release.
     - Serious
     - A replica of stage 1 in its own tub, biased from iref at all times,
       drives both preset nodes through PMOS-input followers.
     - wells bench: s21_shift_db 0.03 to 0.11 dB (limit 0.5). Forced-well
       sweeps at ss_cold and ff_cold in runs/forced_wells.md.
   * - R2
     - A drifting well moves the M1 drain and the stage current.
     - Serious
     - Cascode references Mr and Mc in each stage's well, gate feeds of
       20 kohm (about 10 ns).
     - startup bench: settle_us 0.98 to 1.43 us (limit 5). The function
       bench ends 6.3 us after enable, not 20 us, to keep its run short.
   * - R3
     - gmin_ratio read from device conductances is exactly 1.
     - Serious
     - Slope of the net current into each forced well, gmin of 1e-17 S in
       every run, and a rerun at 1e-18 S.
     - wells bench: gmin_ratio at most 0.0018, gmin_shift_mv at most 0.32
       (own row gmin_rerun_shift, limit 1 mV).
   * - R4
     - Too little supply decoupling for rejection and for the loop through
       both tanks.
     - Serious
     - Tank capacitors return to the supply rail, 65 pF of undamped MIM
       decoupling (behind the choke of P2 since the ground pins).
     - supply bench: vdd_rejection_db 61.7 dB worst (limit 25). kick bench,
       1 mA into the rail: decay_ratio 1.3e-3 worst at ff_cold (own row
       supply_kick, limit 0.01).
   * - R5
     - Gain falls more than planned between tt and the corners.
     - Serious
     - At most half of each tank in MIM, stage 1 tank loaded to Q below 2.
     - sparam bench: S21 16.1 dB at tt, 13.5 dB worst at ff_hot. At the
       crossings with the opposite cap corner, 12.9 dB at worst
       (runs/crossings.md, commit def2503).
   * - R6
     - The noise bench counts the output termination.
     - Serious
     - Both port resistors are noiseless and the measurement adds a 290 K
       source.
     - noise bench: nf_db 4.02 dB worst at ff_hot (limit 4.5). Tests on
       resistor networks whose noise factor their values set.
   * - m1
     - The conventional copy ties its wells to an ideal vss.
     - Minor
     - Both copies take the package's pins and bonds (P3), and the tied
       copy's p-wells reach their stage's ground pads through 200 ohm.
     - conventional bench: isolation_gain_db 7.2 to 15.9 dB, the 6 dB
       stretch figure met (runs/tie_isolation.md).
   * - m2
     - The noise split added decibels.
     - Minor
     - Noise kept as noise-factor terms.
     - None needed.
   * - m3
     - A tone from enable costs about 350,000 steps a corner.
     - Minor
     - The tone starts at 3 us, 2.8 us after enable, and the run uses the
       KLU solver.
     - function bench, about 7 minutes a corner alone at tt (signoff sim).
   * - L1
     - S21 25.0 to 28.4 dB, and an input intercept near -18.5 dBm.
     - Serious
     - Rd1 cut to about 170 ohm, then 142 ohm, stage 2 cut to 1.15 mA.
     - sparam bench (above). Model bench at every corner (IIP3 -12.8 dBm at
       tt, -13.7 dBm at ss_cold). Two-tone runs on the transistors: -12.2
       dBm at tt, -11.6 dBm at ss_hot, -13.9 dBm at ss_cold, -9.0 dBm at
       ff_hot (runs/two_tone.md). The stretch limit of -12 dBm is missed
       (runs/iip3.md, six attempts).
   * - L2
     - The preset node is undriven, so the wells drift for tens of
       microseconds after release at the hot corners.
     - Serious
     - The always-on replica and followers of R1.
     - wells bench: released wells within 59 mV of the .op at every corner
       (58.7 mV at ff_cold).
       startup bench prints the wells at 1, 1.5 and 20 us after enable.
   * - L3
     - A source that forces a well grounds it at RF.
     - Serious
     - The wells bench forces each well through 1 H.
     - Own row well_forcing: forced against free S21 at the .op, 4.1e-5 dB
       worst (limit 0.05).
   * - L4
     - mu tends to 1 at 10 MHz, where Cin blocks port 1.
     - Minor
     - 1 - abs(S11)^2 is taken from the power delivered into the port,
       printed to ten digits with the frequency of the least mu.
     - stability bench: mu_min 1.0000013 at 10 MHz worst, mu' at least
       1.0021. Test case with a blocked port that must not read below 1.
   * - L5
     - ff at 1.98 V and 85 C was never run.
     - Minor
     - No project corner, one crossing run.
     - runs/crossings.md (commit def2503), crossing ff_hot_1v98: S21
       12.9 dB, s21_shift_db 0.10 dB, settle_us 1.10 us, wells within
       0.1 mV of ff_hot.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Status
   * - The preset gain-shift run must force the well potentials that the
       startup transient shows just after the switch opens, and print them.
     - The wells bench runs the start-up transient, reads each well 100 ns
       after the switch opens, forces those potentials and prints them.
   * - Rows that hold on the extracted core are judged only in a schematic
       configuration.
     - The core is drawn (layout/zinwa_core.tcl). signoff/zinwa_core.toml
       (kind analog) passes DRC and LVS with pw1, dnw1, pw2, dnw2, pwq and
       dnwq as nets of their own and holds s21_extracted at tt, ss_hot and
       ff_hot, and every row of signoff/zinwa.toml runs on the extracted core.
   * - Hot operation at 1.98 V is never run.
     - Run once as the crossing of L5.

Findings on the drawn core
--------------------------

These came from the first extraction of the drawn core. Every figure here
comes from the extracted core in ``signoff run signoff/zinwa.toml``.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - About 20 fF between the drain and source wiring of M4 gives the
       output a negative resistance from 10 to 20 GHz (mu' -1.004 at tt).
     - Serious
     - RC snubber from d2 to the supply rail at the top level, about
       170 ohm and 0.1 pF.
     - stability bench at every corner: mu' at least 1.0021.
   * - D2
     - About 0.3 pF of gate wiring on g1 detunes the match (S11 -9.5 dB at
       tt, -8.4 dB at ss_hot).
     - Serious
     - Gate coil 5.3 nH instead of 6.8 nH.
     - sparam bench at every corner: S11 -17.0 dB worst.
   * - D3
     - The free-well .op of the extracted fingers does not converge at
       ff_cold, and the benches that allow it fall back on a transient
       operating point with the wells near 0.5 V.
     - Serious
     - Rows run on the extracted core with parallel fingers merged into nf
       devices.
     - wells bench at ff_cold, and tests/merge_fingers.test.
   * - D4
     - The en wiring couples 34 fF into the replica tub, so at ff the
       replica, and the wells preset from it, land 180 to 290 mV above
       their .op after enable.
     - Serious
     - Well nets on the far side of the channel and on the first trunks,
       away from en and tm.
     - wells bench at every corner: preset_gain_shift 0.110 dB at ff_cold,
       runs/preset_replica.md.
   * - D5
     - Extraction adds Magic's p-well to deep n-well area capacitance
       (145 fF on pw1) beside the kit junction of zinwa_welldiodes, so that
       capacitance is counted about twice.
     - Minor
     - Repaired as P4 below.
     - tests/junction_caps.test.

Package, grounds and the drawn core
-----------------------------------

These came from runs of the extracted core with the package on its pins and
from the review of the plan for the package. Every figure here comes from the
extracted core in ``signoff run signoff/zinwa.toml`` of the landing that
added the ground pins, unless the row names another run. The package bench
puts 1 nH and 0.5 ohm on vdd and 0.5 nH and 0.5 ohm on vss and vss_dec, with
the ports, the reference sink and the enable driver on the board ground.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - One vss bond shared by the input stage and the decoupling makes the
       amplifier potentially unstable at every corner (mu about -0.98, S11
       -0.7 to -4.1 dB in band).
     - Serious
     - Ground pins vss_in (Ls alone), vss (core and stage 2) and vss_dec
       (decoupling), joined only on the board. Ls grew to 1.3 nH to hold
       the match across the vss_in bond.
     - package bench at every corner: mu at least 1.000001 (own row
       package_stability), K at least 9.1 in band, S11 -11.6 dB worst and
       -10.4 dB worst over the bond tolerance (own row package_s11), S21
       12.8 dB worst (own row package_s21). Fault
       tests/faults/decoupling_on_vss_in.patch, caught by package_stability.
       Bond sweeps in runs/package.md.
   * - P2
     - With one bond the decoupling's ripple current lifts the ground, and
       the supply rejection falls to about 16 dB.
     - Serious
     - The ground pins of P1, and an 8 nH choke from the vdd pad to the rail
       of the core, tanks and decoupling (N4).
     - package bench: rejection 48.3 dB worst at ff_cold (own row
       package_rejection, limit 25 dB, budget 35 dB).
   * - P3
     - The conventional bench ran both copies on the single-bond ground,
       where both would oscillate.
     - Serious
     - Both copies take the package's pins and bonds, and the bench prints
       each copy's mu and refuses the transfer of a copy under 1.
     - conventional bench: both copies at mu 1.000001, tie_isolation 7.24 dB
       worst at ff_cold (stretch, met). Path split and attempts in
       runs/tie_isolation.md. Tests in tests/conventional.test and
       tests/stability.test.
   * - P4
     - Magic's p-well to deep n-well and deep n-well to substrate area
       capacitance stood beside the kit junctions of zinwa_welldiodes.
     - Minor
     - scripts/junction_caps.tcl drops every extracted capacitor across a
       pair that zinwa_welldiodes joins by a junction, so the kit diodes
       alone carry those junctions, with their bias dependence (148 fF
       across pw1 and dnw1 dropped).
     - ``make extract`` prints each dropped value. tests/junction_caps.test.
   * - P5
     - S22 at 2.44 GHz is -6.1 dB at ss_hot.
     - Minor
     - Ct2 and Cout centred between the cap corners: -12.6 dB at tt, -7.8 dB
       at ss_hot. The coil's Q holds the loaded Q of the match near 6, and a
       tank resistor for -10 dB at every corner would cost about 3 dB of S21
       and the package S21 row at ff_hot.
     - sparam bench prints s22_db and s22_max_db, the package bench
       s22_max_db. Both are in the datasheet.
   * - P6
     - The references have no dummy fingers, so their edge fingers differ
       from the interior fingers of the devices they mirror.
     - Minor
     - A dummy finger at each end of Mr1, Mc1, Mr2, Mc2, Mqr and Mqc, in the
       reference's own diffusion at the finger pitch, with every terminal on
       the reference's source.
     - signoff run signoff/zinwa_core.toml: DRC and LVS pass with the
       dummies. In ``signoff sim signoff/zinwa.toml wells --corner tt``
       before and after them, pw1 and pw2 moved by -1.8 and -3.7 mV.
   * - P7
     - ``make`` ran the typical benches one after another.
     - Minor
     - One ``signoff sim`` call runs them side by side on every core.
     - ``make characterise``, about 3.7 minutes on eight cores, bound by the
       model and function benches.
   * - N3
     - Half of Ls sits in the vss_in bond, which the specification's
       benches leave out.
     - Serious
     - The vss_in bond (0.5 nH and 0.5 ohm) is modelled inside zinwa_lna in
       series with the 0.8 nH coil, so every bench sees the whole Ls.
     - sparam bench with every ground pin on the ideal ground: S11 -17.0 dB
       worst. package bench: S11 with the bond at 0.3 and 0.7 nH.
   * - N4
     - The decoupling behind its own bond lets ripple reach vdd at about
       -10 dB, and the rejection with three grounds was 31.6 to 33.1 dB.
     - Serious
     - A tank supply filter on vss_dec did not help, because the vss_dec pad
       moves with the decoupling's current. The choke feeds the whole die
       instead (doc/failures.rst).
     - package bench: rejection 48.3 to 50.2 dB.


Modes
-----

These findings came from the review of the plan for the bypass gain step,
standby and sleep. Every figure here comes from ``signoff run
signoff/zinwa.toml`` of commit def2503 (CI on a clean clone) on the extracted
core and the extracted mode cell, over the five corners, unless it names
runs/modes.md.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - With en low rf_in sees 8.7 - j16 ohm and rf_out 40 + j32 ohm, so a
       series switch alone gives S11 near -5 dB and S21 near -6 dB, and M1
       turns on from about -13 dBm.
     - Serious
     - Shunt switches from g1 to s1 and from d2 to the rail close with the
       series switch. The input network then looks inductive and Cout
       capacitive, and the two nearly cancel across the ports.
     - bypass bench: S21 -4.88 dB worst (ss_hot), S11 -17.7 dB worst, IIP3
       +14.9 dBm worst, 0.36 mA at tt (rows bypass_s21, bypass_s11,
       bypass_iip3, bypass_current). Fault tests/faults/bypass_ungated.patch.
   * - N2
     - The bypass switch closes before cas1 and cas2 fall, and the amplifier
       with its output tied to its input sends a burst out of rf_in.
     - Serious
     - The switch gates follow bypass mode and a detector of both cascode
       gates low, through weak drivers over tens of nanoseconds.
     - mode bench: burst above 1 GHz -59.7 dBm worst (ff_cold) over 1.5 us
       windows after each edge (row mode_burst, limit -40). runs/modes.md:
       every order of the three pins' edges at tt, ss_cold and ff_hot, no
       burst above -69.4 dBm and every state the selected one.
   * - N5
     - An iref dropout with en high skips the preset, and en rising with
       iref after sleep starts on an unsettled replica.
     - Serious
     - Bias-good falls 0.15 to 0.31 us after the mirror current stops and
       rises 102 to 154 us after it returns, once a trickle has charged a
       delay capacitor from the rail; it gates the internal enable. A 0.6 pF
       capacitor on the replica well keeps the wake edge from throwing the
       well out of its band at the fast corners (runs/wake.md).
     - sleep bench on the extracted core (signoff sim of commit 73ae929):
       wake-up 69.0 us worst (ss_cold), preset error 91.0 mV worst (ff_hot)
       after both releases,
       sleep current 0.10 uA worst (rows sleep_current, wake_up and
       wake_preset_error).
   * - N6
     - Power-up from 0 V starts the delay expired, so the stages start on
       an unsettled replica.
     - Serious
     - Delay capacitor on the rail, so a discharged one reads as not ready.
     - powerup bench (signoff sim of commit 73ae929): S21 shift 0.164 dB
       worst, en with the supply or 50 us later (powerup_shift).
   * - N7
     - On a 0.5 ms supply ramp the delay runs out before the replica settles.
     - Serious
     - The trickle stops while the rail rises.
     - powerup bench, 0.5 and 0.6 ms ramps: 0.127 dB worst
       (powerup_ramp_shift, commit 73ae929).
   * - n2
     - The bypass and internal enable nets could couple into the wells, as
       en did (D4).
     - Minor
     - The mode cell sits outside the drawn core, and the core's en port
       carries the internal enable on the wiring that en had.
     - mode bench: after the return from bypass the wells are within 49 mV
       of their .op 100 ns after release and S21 within 0.10 dB (row
       mode_shift), with the mode cell drawn and its wiring extracted. The
       mode cell carries no well net.

On a real board
---------------

These findings came from a review of the amplifier with its modes on a board
that bonds rf_in and rf_out too. Every figure here comes from ``signoff run
signoff/zinwa.toml`` of commit def2503 (CI on a clean clone) on the extracted
core and mode cell, over the five corners, unless it names a record.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With 0.7 nH, 0.3 ohm RF bonds and 0.15 pF pads on vss, mu fell to
       0.94 at 5.5 GHz (ff_cold) and a lossless 1.4 nH load on rf_out
       oscillated.
     - Serious
     - The cause was the rf_out pad's return, not the cascode decoupling: on
       vss, the pad current flows in the bond that stage 2's source shares.
       The rf_out pad's ESD returns to vss_dec and the rf_in pad's to vss.
     - package and package_bypass benches with RF bonds of 0.4, 0.7 and
       1.0 nH: mu at least 1.013 in amplify and 1.015 in bypass (rows
       package_stability and package_stability_bypass). runs/real_board.md:
       after a kick into a 1.4 nH load, the ring 40 ns later is under 2e-8
       of its first peak at tt, ff_hot and ff_cold, and every lossless load
       tried at tt decays.
   * - R4
     - The wells settle up to 0.59 V above vss, beyond the +0.3 V of forward
       body bias to which the kit states its nfet_01v8 models valid.
     - Minor
     - Stated in the datasheet's wells table, and bounded by S21 with the
       wells forced at 0.3 and 0.6 V.
     - wellsweep bench (runs/forced_wells.md): S21 at 2.44 GHz moves 0.84 dB
       between wells forced at 0.3 and 0.6 V at ss_cold and 0.63 dB at
       ff_cold.
   * - V1
     - The output match was 88% MIM with a loaded Q near 6, so the cap
       corners moved it by more than the band and S22 in the package was
       -5.6 dB at ff_cold.
     - Serious
     - A 5.75 nH coil with a 5 um Ct2 and a 580 ohm shunt load (Rsh) halves
       the loaded Q, and a longer Rd1 gives stage 1 the gain that stage 2
       gives up. A 3 nH Ltie from vss_dec to vss keeps the decoupling bond
       out of the match.
     - package bench: S22 at most -12.58 dB behind the 0.7 nH bond and pad at
       every corner (row package_s22, limit -10 dB). runs/package.md: at most
       -10.45 dB with vss_dec bonds of 0.5 to 5 nH.
   * - V3
     - Cc1 and Mb1 returned to vss, so stage 2's current in the vss bond
       became M2's gate drive.
     - Serious
     - Cc1 and Mb1 return to the vss_in pad through a new core port, and a
       10 um Cc1h to vss, behind a 440 ohm Rh that damps its loop across the
       vss_in and vss bonds, holds cas1 above the band. Returned to vss_in alone,
       cas1 left mu at 0.94 near 14 GHz at ss_hot.
     - package bench over the vss_in and RF bond tolerances together: S11 at
       most -10.51 dB (row package_s11, limit -8 dB). runs/package.md: the
       vss bond may reach 0.75 nH with every package figure held (at 1 nH
       S11 is -7.86 dB at ss_cold and S21 10.14 dB at ff_hot).

Large signal
------------

These findings came from the same review, on the transistors' large signal
after the mode cell. The figures come from runs/compression.md (commit
04ee712, the sign-off's single tones at more levels, on the extracted core
and drawn mode cell) and from ``signoff run signoff/zinwa.toml`` of commit
10ac501 on the extracted core and drawn mode cell, which ran every row;
signoff/pending lists what is open.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2
     - Since the mode cell, input P1dB at tt on the transistors fell to
       about -14 dBm, and the datasheet's P1dB was 2 dB high.
     - Serious
     - The transistors' P1dB is now a row, from single tones each run as
       its own job; the model's quintic terms come from block benches that
       carry the mode cell, fitted near that point. Raising M4's drain margin
       (Mb2 at L = 14 um) gave -11.26 dBm but moved pw2 0.2 V off its preset,
       and was taken back (runs/compression.md, design 4).
     - model command: -13.74 dBm at tt (row p1db_transistors, at least
       -14.6 dBm; aim -13 dBm not met), the model within 0.55 dB of it
       (row model_p1db, at most 1 dB; the model from the sign-off run of
       10ac501). runs/compression.md has both modes at every corner.
   * - R3
     - In bypass above +6 dBm stage 1 conducted, and bypass P1dB was
       +9.1 dBm at ss_cold.
     - Serious
     - None needed at the row's drive: at +8 dBm the supply moves by at most
       7 uA; at +12 dBm it rises by 0.09 mA at tt (runs/compression.md).
     - single tones in bypass: bypass P1dB +8.91 dBm worst (row
       bypass_p1db, at least +8 dBm), supply rise at +8 dBm 0.007 mA worst
       (row bypass_overdrive_current, at most 0.1 mA).
   * - V2
     - The d2 shunt PMOS clamps the output's crest, and the off series
       switch conducts at the trough of rf_out.
     - Serious
     - Not met. Every device stays within 1.95 V at the amplify P1dB drive
       at tt, but with the shunt's clamp; the off series switch sees about
       0.38 V of gate drive at the trough; and in bypass the switches, whose
       gates reach vdd with their channels at 0 V, exceed 1.95 V at +8 dBm
       and, at ff_cold, with no signal. Four designs of the d2 shunt and the
       drain margin and three of the switches are recorded; each moved the
       failure elsewhere or cost bypass S21, current or the well preset.
     - model command: 1.90 V at the amplify P1dB drive at tt (row
       device_voltage, at most 1.95 V); 2.33 (ff_cold; 2.15 at tt) V worst in bypass at +8 dBm
       (row device_voltage_bypass, missed and open in signoff/pending, with
       output_clamp and off_switch_swing). runs/compression.md holds the
       designs tried.
   * - V4
     - A short window reads a strong tone before the floating wells have
       moved.
     - Serious
     - Each level is its own job of 200 ns read over 175 to 200 ns, all
       levels side by side, in amplify in the model command and in bypass in
       the bypass_tones command.
     - runs/compression.md: at tt the gain read over 975 to 1000 ns moves by
       at most 0.16 dB from the sign-off window at the levels around P1dB,
       and P1dB from it is -13.98 dBm. A window that long in every sign-off
       run would cost about five times the tones' time (open item
       p1db_window).
   * - V5
     - The wake-up of the replica well is not the time to gain.
     - Minor
     - The sleep bench prints the time from iref and en rising to the supply
       current within 2% of its value before the dropout.
     - sleep bench: gain_us 102.8 to 153.5 us over the corners, in the
       datasheet's large-signal table.
