Design review
=============

The plan of the pixel was reviewed before design by reviewers who had no part in it and who worked
concrete cases through it by hand. Each finding below gives the failing case, its severity, the fix
that was taken into the plan or the reason for none, and the bench or run that covers it. The
figures come from the schematic (``signoff sim signoff/mosaicpixel.toml BENCH --corner CORNER``)
at the corner named, unless the row says otherwise. A figure marked *open* misses its budget and
stands in ``signoff/pending`` or in the pending rows of the project. The first three tables record
the first cut; the second cut's repairs and their review follow them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench and figure
   * - DR1
     - At fast_hot and 10 pA the injector's nFET sinks at V_GS = 0 leak tens to hundreds of pA into
       PD with code 0, so a 30% step shrinks to a few percent of contrast.
     - blocking
     - The sinks reach PD through a pFET isolation device whose gate is at VDD for code 0 or EN low.
     - ``injleak``: PD swept from 0.1 to 0.4 V with code 0 and the photodiode model. Typical
       0.33 pA at most.. Fast_hot 1.90 pA (*open*: gate tunnelling of the isolation device).
   * - DR2
     - The default gmin of 1 pS beside each junction diode puts 0.5 to 0.9 pA into PD.
     - major
     - gmin = 1e-15 in the configuration's spice options.
     - ``injleak`` includes the photodiode model under the same options.
   * - DR3
     - At fast_hot an nFET mirror output at V_GS = 0 passes 57 to 285 pA into INT_OFF against a leak
       of a few pA, so OFF events stream under constant light.
     - blocking
     - No nFET mirror in the picoampere path. The OFF current goes from Moff straight into INT_OFF,
       the ON copy is a long pFET mirror, and the leak is a pFET generated from one bench current.
     - ``restcur``: net current into each INT held 35 mV above VREST, against its leak alone.
       At typical and 10 pA the differentiator sources 0.68 pA net into INT_ON, where a net sink of half to twice the leak is required (*open*: the ON copy carries about twice the standing current of Mon). INT_OFF sinks 1.50 pA against a leak of 0.82 pA, a ratio of 1.83. ``leak``: leak at INT = VREST + 35 mV is 1.40, 1.79 and 0.86 pA at typical, slow_cold and fast_hot with the bench current of 0.4 pA, within a factor of 2 of typical.
   * - DR4
     - At fast_hot and 10 pA PD and FB sit too low for the OFF branch, and at slow_cold and 10 nA
       AMP must reach above VDD - 0.1 V.
     - blocking
     - PD is held at 0.3 V by a replica of the amplifier in the periphery (VPR).
     - ``dcop``: PD, FB, AMP and the follower currents from 10 pA to 10 nA. At typical PD stays within 3.8 mV of 0.3 V from 10 pA to 10 nA, FB runs from 0.475 to 0.703 V, AMP from 0.530 to 0.794 V, and Mon and Moff carry 0.9 to 1.2 pA and 0.6 to 0.7 pA. Slow_cold and fast_hot were run only on the first feedback follower, where AMP reached 1.022 V at slow_cold and 10 nA and PD was 44 mV off at fast_hot (*open*).
   * - DR5
     - At slow_cold and 10 pA the charge lost below the leak, on mirror nodes and to the request
       lines takes the threshold to 31 to 37%.
     - blocking
     - Loss term in the threshold equation, standing current set by a bench current, INT isolated
       from the lines by a trip stage.
     - ``loopstep``: charge reaching each INT as a fraction of C times the FB step. At typical and 10 pA FB moves by 7.4 and -9.9 mV for +30% and -30%, and 38% (ON) and 17% (OFF) of C times that step is held on C_int above the leak. At 10 nA the steps are 9.1 and -12.4 mV and the held fractions 74% and 43%. The
       threshold bisection is not built yet.
   * - DR6
     - At 10 nA the PD and AMP poles form a pair with a Q of about 2.7, so the loop rings by about 55%.
     - blocking
     - A current limit on the followers makes FB the dominant pole, and a 150 fF capacitor from FB to
       PD cancels the PD pole.
     - ``loopgain``: phase margin with the followers carrying their limit current. At typical the ON side has 84.6, 78.4 and 81.5 degrees and the OFF side 61.1, 51.6 and 52.6 degrees at 100 pA, 1 nA and 10 nA. The OFF side misses 60 degrees at 1 nA and 10 nA (*open*).
       ``ringing``: at typical and 10 nA the overshoot of PD is 0.0008% (+30%) and 0.0003% (-30%), with no event of the wrong sign.
   * - DR7
     - Request transistors that rest at a fraction of the pull-up current assert REQ_ROW_N at rest on a
       wired line, and a resting pixel shifts the other channel's trip.
     - major
     - A trip stage per channel, referenced to the VREST replica, drives pull-downs that are fully off
       at rest.
     - ``trip``: REQ_ROW_N and REQ_COL_N trip within 1.5 mV of each other at typical (104.1 and 105.6 mV above VREST when the lines cross half the supply, a level that includes the request kick). ``reqline``: 32 resting pull-downs hold the line at 0.99994 VDD at typical and 0.99657 VDD at fast_hot.
   * - DR8
     - Mirrors small enough not to strand charge spread the gain by 13 to 26% per channel, so all 20
       samples fire with about 1% probability.
     - blocking
     - Gain spread and stranded charge are budgeted together, the OFF copy has no mirror at all, and
       matched devices are separate instances.
     - ``mismatch``: 20 samples at 100 pA. At typical every measured sample fires on both 40% steps (fewest 2 ON and 1 OFF events), but 6 of 19 measured samples also fire under constant light, where INT rises up to 126 mV above VREST against a trip of about 54 mV (*open*). One sample stopped with timestep too small.
   * - DR9
     - Recharging FB at wake-up dumps its charge through the held reset into VREST, so both channels
       request. An EN-low operating point leaves the start of a run arbitrary.
     - major
     - FB keeps its charge in power-down, the differentiator outputs are steered off INT during the
       hold, RST is held at VDD, VREST carries 1 pF. Every whole-pixel bench starts from power-down
       and settles through the hold.
     - ``wakeup``: at typical and 100 pA ready_us is 247 us (FB within 2 mV at 244 us, RUN high at 220 us, both resets released at 247 us), with no event from EN falling to the end of the run. ``hold``: hold time 210 us at typical, with RST held at VDD throughout. FB drift in power-down at fast_hot was
       measured by hand at 14 to 50 mV in 10 ms (*open*, budget 10 mV).
   * - DR10
     - At 70 C the bias diodes and the acknowledge cells alone draw more than 20 nA from a shared VDD.
     - major
     - The pixel has a supply of its own, and the bench parts sit on a second one.
     - ``powerdown`` prints the pixel's and the bench's current apart. At 70 C on typical process the pixel draws 1.2 to 2.1 nA in power-down, dark and at 10 nA, while the bench parts draw 183 to 187 nA from their own supply.
   * - DR11
     - Shot noise of 0.3 mV rms on PD swamps a 20% overshoot limit of about 1.4 mV.
     - minor
     - The ringing and wakeup benches run without the shot-noise source.
     - The ``ringing`` and ``wakeup`` decks include no noise.
   * - DR12
     - The self-test's first step from the dark overshoots every threshold, and a repeated code 7
       counts as a step of 0%.
     - minor
     - Code 1 is a settle-only hold and the repeated 7 is a hold.
     - Not built yet: the sequencer and the self-test bench stand in the pending list.
   * - DR13
     - A row request can withdraw, as the leak lowers INT, before any column request.
     - minor
     - The receiver returns to idle when the row request withdraws without a column request.
     - ``rtl-test`` (Icarus) has a withdrawn-row case, and the ``receiver`` bench ends with one.
       The testbench ends with 462 passed, 0 failed, and the bench completes one ON and one OFF handshake.
   * - DR14
     - The threshold bisections and the self-test's 1 MHz clock dominate the CI time.
     - minor
     - Bisections are limited to 6 steps, the self-test window to a few milliseconds.
     - The time of each bench in CI is in the README's table.
   * - DR15
     - The kit's dantenna leaks 19 to 141 pA at 0.3 V through its breakdown fit, so the 10 pA benches
       run at 30 to 150 pA.
     - blocking
     - The bench photodiode is a junction diode built from the dantenna's area parameters alone.
     - ``injleak``: the bench photodiode alone at 0.3 V draws 35 fA at fast_hot, of which 30 fA flows through the 1e13 ohm shunt that the spice options put on every node.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench and figure
   * - SR1
     - Wake-up is fast only when FB kept its charge. With C empty, after 100 ms off, or after the light
       fell from 10 nA to 100 pA while off, FB must move up to 155 mV, which the follower limit makes
       slower than the hold, so events follow the hold.
     - major
     - The follower limits are bypassed while RUN is low, so FB settles at full follower current
       during the hold. Every whole-pixel bench now starts with C empty and settles through the hold.
     - The start of every whole-pixel bench is the empty-C case. At typical and 100 pA a 30% step 500 us after the first enable fires 3 ON events (+30%) and 1 OFF event (-30%) with none of the wrong sign (rows wake_step_detect and wake_step_no_wrong_sign of the project). The wakeup cases for 100 ms
       off and for light changed while off are not built yet and stand in the pending list.
   * - SR2
     - Every binding row is judged on the schematic. A few fF of layout on INT lowers G by 14% and
       lifts the threshold at slow_cold and 10 pA above 30%, unseen.
     - major
     - The core is drawn, extracted and judged in a configuration of kind analog, with every binding
       row run on the extracted core.
     - Not built yet: the layout is the next step, and the drawn core and its rows stand in the
       pending list.
   * - SR3
     - ready_us can end while both integrators are still held in reset and the request pull-downs are
       disabled, so a step soon after the hold is lost.
     - major
     - ready_us ends only when FB is within 2 mV of its final value, RUN is high and both reset nodes
       are below VREST. A 30% step 500 us after enable must give an event of its sign.
     - ``wakeup`` reports fb_settle_us, run_us and reset_us beside ready_us. The project rows wake_step_detect and wake_step_no_wrong_sign put a 30% step 500 us after enable and are met at typical. Slow_cold is not measured yet.

Review of the first cut
-----------------------

The departures of the first cut from the plan (listed in the design failures) were reviewed by a
reviewer who had no part in them, by reading the cells and the run logs and by hand calculation.
Only A9 is fixed. Every other finding stands in the pending list, A3 as the phase-margin item, A4
under the row mismatch_quiet and A6 as the FB drift item.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench and figure
   * - A1
     - rshunt = 1e13 puts 0.1 pA per volt on each of the 13 inner nodes of each follower stack, 0.65
       to 0.94 pA in all. The ON mirror copies it into INT_ON and the OFF stack loses it.
     - blocking
     - Remove the shunt or raise it to 1e16 ohm, and reach the power-down operating point another way.
     - ``dcop``: 1.93 to 2.51 pA into INT_ON against 0.92 to 1.21 pA in Mon at typical, and
       -0.06 pA into INT_OFF against 0.60 to 0.71 pA in Moff.
   * - A2
     - The lifted FB raises AMP by the same amount, so at slow_cold and 10 nA AMP rests near 1.03 V and
       a +30% step drives it past the 1.08 V supply, while the OFF branch at 10 pA needs the lift.
     - blocking
     - Lower VREST at slow_cold or Mon's V_GS, then choose the lift of FB.
     - ``dcop`` and ``loopstep`` at slow_cold, not yet run on the present cells.
   * - A3
     - The level shift puts two poles near 40 kHz on the OFF path only, against an OFF crossover of 22 to
       30 kHz, and the OFF limiter passes 90 pA with INT_OFF at VREST.
     - major
     - Less gate on GOFF or a separately biased buffer, and an OFF limit independent of INT_OFF.
     - ``loopgain``: OFF margin 51.6 and 52.6 degrees at 1 nA and 10 nA, typical.
   * - A4
     - With N = 4 the trip lies 11 mV above INT_ON's rest level at 100 pA, under one sigma of the trip
       offset (about 13 mV), so about a fifth of the samples fire under constant light.
     - blocking
     - Return to N = 8 and raise the held charge, or a larger trip stack and a rest level near VREST.
     - ``mismatch``: 6 of 19 measured samples fire under constant light.
   * - A5
     - The hold (210 us at typical, 125 us at fast_hot) ends before FB settles (244 to 247 us at
       typical), so the last millivolts of FB reach the integrators and fire an event.
     - blocking
     - A hold with its own bias and at least 1.3 times the slowest FB settling, or a hold that ends when
       FB has settled.
     - ``wakeup``: one ON event and ready_us of 544 us at typical.
   * - A6
     - In power-down under light PD falls to about -0.41 V and drags FB by about 0.21 V through the 150 fF
       capacitor, so FB drift in power-down is not the right measure.
     - minor
     - State the budget as FB error at RUN, and shield the capacitor with VSS.
     - Not built yet: the FB drift bench.
   * - A7
     - The kick capacitor is not counted in C_int (G falls by 7%), and a reset from the kicked level moves
       VREST by 4.55 mV at typical and an estimated 5.2 mV at fast_hot, against 5 mV.
     - minor
     - More capacitance on VREST, the kick counted in C_int, INT on the top plate.
     - ``trip``: vrest_kick_mv 4.55 at typical.
   * - A8
     - The loop block benches hold VREST at 0.2 V, while the replica gives 0.19 to 0.42 V, so they
       overstate the OFF headroom at slow_cold.
     - minor
     - Feed VREST from the replica in ``loopgain`` and ``loopstep``.
     - Not yet changed.
   * - A9
     - The design failures and a bias comment contradicted the cells.
     - minor
     - Corrected.
     - The text of the design failures and of the loop bias include.

Second cut: repairs of the first cut's corner faults
----------------------------------------------------

Each repair is covered by a block bench that runs at typical, slow_cold and fast_hot as a row of the
project's configuration. Figures are listed as typical / slow_cold / fast_hot, from the whole
``signoff run signoff/mosaicpixel.toml`` of this revision (the run behind the README's results), in
which every bench that instantiates the core simulates its extracted netlist, unless the row names a
block run by the cell's designer. n/m marks a run that gave no figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench and figure
   * - R1
     - The VAB, VLIMN and VLEAK generators were single long devices below their own V_GS = 0 floor at
       fast_hot, so the standing current and the leak moved by factors of 5 to 10.
     - blocking
     - Generators and pixel copies are stacks of identical short units (VAB sixteen 0.15/0.13 um
       nFETs at 100 pA, VLIMP three 0.15/8 um pFETs, VLIMN sixteen units at four times the ON limit,
       VLEAK four 0.15/4 um pFETs at 2.8 pA each), and the ON mirror is two long units with their
       wells on VDD.
     - ``floors`` (row bias_floors, at most 0.1): floor_ratio_max 0.0094 / n/m / 0.151, the ON mirror
       being the worst at fast_hot (*open*). ``leak`` (row leak_floor, extracted core): 0.0006 / 0.0057 / 0.018.
   * - R2, P1
     - The OFF path and the ON copy sourced 7 and 10 pA into the integrators at fast_hot, against a
       leak of about 1 pA.
     - blocking
     - One long Moff with its well on FB, pFET INT switches with their wells on INT and no gate at
       VDD beside INT, a level-shift ratio of 980 from identical units, a leak of 0.8 to 1.6 pA from
       one bench current. The ON copy still conducts its floor at fast_hot, because Mon's standing
       current lies below the mirror diode's floor.
     - ``dcop`` (row zero_input_current, at most 0.13 pA, extracted core): 0.25 / n/m / 3.45 pA, the
       ON channel being the worse (*open*); the OFF channel's share was 0.056 / 0.044 / 0.130 pA in its
       designer's block run. ``leak`` (rows leak_current, integrator_sources, extracted core): leak
       1.28 / 1.52 / 0.87 pA; the sources at the INT pin, which now include the settled
       differentiator, 0.135 / 0.199 / 3.11 pA (*open*). ``restcur`` (row rest_current): n/m / n/m /
       -0.87, the OFF channel a net source at fast_hot (*open*).
   * - R3
     - INT_ON rested 45 mV above VREST with the trip at 52 mV and a trip offset sigma of 12.5 mV, so
       a third of the mismatch samples fired under constant light; rshunt fed about 1 pA into the
       follower stacks.
     - blocking
     - rshunt removed; every whole-pixel run starts from a power-on with all nodes at 0 V. The trip
       input is a stack of eight 0.6/0.13 um units, four times the area.
     - ``trip`` (row trip_level, extracted core): trip 51.9 / 43.4 / 60.3 mV. ``tripoffset`` (row
       trip_offset, trip stage alone): sigma 4.9 mV over 20 samples at typical. ``mismatch`` prints each sample's margin between the INT peak and its trip.
   * - R4
     - The held-charge gains put the ON threshold at 0.5 to 5% and the OFF threshold at 26 to 60%.
     - blocking
     - Balanced charge paths into equal C_int; the threshold is measured.
     - ``threshold`` (stretch rows threshold_nominal and threshold_flatness): ON and OFF thresholds
       at 10 pA, 100 pA and 10 nA from a staircase of steps in one run per light.
   * - R5
     - AMP rested 44 mV under the supply at slow_cold and 10 nA.
     - blocking
     - Not fixed. Lowering FB by about 120 mV at slow_cold would take the OFF headroom at fast_hot
       under 3 UT, where it has 3 mV to spare.
     - ``dcop`` (rows amp_headroom, off_headroom, pd_level, extracted core): AMP headroom 458 / n/m /
       848 mV, OFF headroom 4.07 / n/m / 3.09 UT, PD error 3.4 / n/m / 6.0 mV. At slow_cold and 10 nA
       FB still creeps with AMP near the supply, so dcop prints no figure (*open*); a designer's block
       run gave 81 mV of AMP headroom there.
   * - R6
     - The request kick into INT stopped ngspice at slow_cold; per-bench time steps and a 5 fF request
       capacitor had been chosen so that ngspice finished.
     - blocking
     - A request latch after the trip stage regenerates on its own nodes, with 1 fF wire estimates;
       every whole-pixel bench has the same options. ngspice still stops at the first request-latch
       edge after EN at slow_cold and now and then elsewhere (design failures, 'Timestep too small at
       events and at the RUN edge', four attempts).
     - ``trip``: a full four-phase cycle at every corner (cycle 0.72 / 0.70 / 0.73 us, request swing
       1.00 of the supply). Whole-pixel benches at every corner (*open*: not measured where ngspice
       stops).
   * - R7, P2
     - A fixed hold ended before FB settled, so an event followed every wake-up.
     - blocking
     - The differentiator steers its ON copy and OFF current into SETTLE during the hold, and the
       wake cell ends the hold when that current falls under a reference from VSET, with a timer as
       a minimum. FB drag in power-down (A6) is not reduced.
     - ``hold`` (rows hold_release, hold_minimum): release at 9.8 / 9.1 / 12.4 pA, minimum hold 103 /
       79 / 66 us. ``wakeup`` (extracted core): ready 1518 us / n/m / 2062 us with 11 and 3 events
       after the hold, because GOFF is still coming down when the hold ends (*open*).
       ``wakecase``: 1 event before the step at typical, n/m at slow_cold, 1 to 3 wrong-sign events
       at fast_hot (*open*).
   * - R8, P3
     - The injector's isolation device tunnelled 1.9 pA into PD at fast_hot and passed 44% of code 7
       at slow_cold; the OFF phase margin was 52 degrees.
     - major
     - The isolation gate sits on a rail that tracks PD when the injector is off; idle units are
       steered to VDD; the unit is 18 pA against the device's 415 pA at slow_cold. The loop-gain
       bench settles one closed loop and breaks it for the AC only.
     - ``injleak`` (rows injector_*): code-0 leak 0.10 / 0.04 / 0.39 pA, code error 0.7 / 0.06 /
       3.4%, code-edge charge 1.40 / 1.15 / 1.90 fC (*open*, at most 0.1 fC; a fourth attempt was
       withdrawn after its review, J1 to J6). ``loopgain`` (row loop_phase_margin): 70.8 / n/m / 93.3
       degrees; at slow_cold the OFF margins are 36 to 42 degrees and the ON side does not settle at
       1 nA and 10 nA (*open*).
   * - P4
     - The thread time of the whole sign-off exceeds 120 minutes.
     - major
     - Shot-noise hold of 20 us up to 100 pA, a mismatch window of 3 ms with each sample's margin, a
       threshold staircase in one run per light, faults aimed at short benches.
     - The README's run-time table: the specification check took 104 minutes on 8 cores and about
       585 minutes of CPU time with the extracted core, beside another designer's runs (*open*). Noise from EN on and a 20 us largest
       step halved a quiet typical run.
   * - P5
     - A dropped C_int unit would move no row, because restcur holds INT from a source.
     - major
     - The drawn core has its own row, the rise of INT_ON for a known charge drawn out of FB, with a
       planted layout fault that drops the INT_ON unit.
     - ``signoff run signoff/core.toml``: DRC, LVS and the row at every corner on the extracted core,
       and the fault caught.

Review of the second cut
------------------------

The second cut's changes to the architecture were reviewed by a reviewer who had no part in them, by
reading the committed cells and by short ngspice runs of its own on a copy of the project, at the
commit before the settle-copy change. S1 and S2 are fixed; the others stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench and figure
   * - S1
     - When RUN rose, the settle copy's source and well were switched from VDD to VSS under a gate on
       DON. At typical and 10 pA DON fell from 1.15 to 0.50 V, the main copy passed 14 pA into INT_ON
       for 150 us and the ON channel fired; ``wakeup`` gave 2 ON events and a ready time of 558 us.
     - blocking
     - Fixed: the settle copy keeps its source on NTOP and only its drain is switched.
     - ``wakeup`` and ``wakecase`` at every corner.
   * - S2
     - With 1 pF on each bench bias line, VSET, VREFR and VLEAK were still settling when EN rose at
       100 us (VSET at 6 mV of its 0.30 V at slow_cold; the leak 1.1 to 2.7 times its settled value in
       the first windows).
     - major
     - Fixed: EN rises 10 ms after the power-on, and every window of the whole-pixel benches moved
       with it.
     - Every whole-pixel bench.
   * - S3
     - A fixed settle reference of 15 pA leaves an FB error that grows as 1/I: at typical and 10 pA the
       hold ended with FB 9.8 mV from its final value, more than a 30% step moves it.
     - major
     - Not fixed: a reference of a few times the standing current, or a requirement that SETTLE stay
       under the reference for one input time constant.
     - Wake-up from an empty C at 10 pA (``step`` at 10 pA, 3 ms after EN).
   * - S4
     - At fast_hot 9.3 to 9.6 pA flows into SETTLE with the loop settled, against the 15 pA reference,
       which leaves about 17 mV against an estimated comparator offset of 7 to 10 mV.
     - major
     - Not fixed: follows the ON mirror's floor (R2).
     - ``hold`` with mismatch samples at fast_hot (not built).
   * - S5
     - AMP at slow_cold and 10 nA rests 63.5 mV under the 1.08 V supply.
     - blocking
     - Not fixed (R5).
     - ``dcop`` row amp_headroom.
   * - S6
     - At fast_hot 7.5 to 7.7 pA flowed into INT_ON and 0.83 to 0.88 pA into INT_OFF, with Mon and Moff
       at 2.3 to 3.2 times the target standing current.
     - blocking
     - Partly fixed by the level-shift ratio of 980 (INT_OFF 0.13 pA); INT_ON open (R2).
     - ``dcop`` row zero_input_current.
   * - S7
     - The OFF headroom at fast_hot and 10 pA was 2.90 UT against 3 UT.
     - minor
     - Fixed by the level-shift change: 3.11 UT.
     - ``dcop`` row off_headroom.
   * - S8
     - At slow_cold and 10 pA the loop is still settling 2.9 ms after EN, so a step 3 ms after EN lands
       in the hold.
     - major
     - Not fixed: the step bench does not check that RUN has risen before its step.
     - ``step`` at slow_cold (not measured while ngspice stops at the RUN edge).
   * - S9
     - At slow_cold two of 20 trip samples set the latch without the trip node crossing half the
       supply, so ``trip_mv`` is not measured there.
     - minor
     - Not fixed: take the offset from the row request or the latch's set node.
     - ``trip`` row trip_offset at typical only.

Review of the injector's park steering
--------------------------------------

A fourth attempt at the injector's code-edge charge steered each bit's units either to PD through
their own isolation pFET or to a park node, a copy of PD made by a sense pFET and a matched diode,
through an identical twin. It put 0.064, 0.048 and 0.083 fC into PD per edge at typical, slow_cold
and fast_hot with PD at 0.3 V. A reviewer who had no part in it ran ``injleak`` at the three corners,
at ff, 1.08 V and 70 C, with six mismatch samples and with PD at 0.25 and 0.35 V, and power-on
transients of its own with PD forward biased. On J1 to J4 the change was withdrawn and the previous
injector restored, so the code-edge row stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench and figure
   * - J1
     - At slow_cold, with PD held at -0.45 V from the power-on until EN, the park reference and the
       off level stay collapsed for 20 to 30 ms after EN, and the injector sinks 106 to 109 pA from
       PD at code 0. The self-biased loop through the sense follower has a stable zero-current state.
     - blocking
     - Change withdrawn. A park reference biased from a level that exists while PD is forward biased
       would be needed.
     - Power-on transients of the review (schematic). No bench of the project has this case yet.
   * - J2
     - Park rests on the difference between fourteen copies of one reference stack and seven park
       units, so at typical three of six mismatch samples put 0.117, 0.363 and 0.451 fC into PD per
       edge, park lying up to 156 mV under PD.
     - blocking
     - Change withdrawn.
     - ``injleak`` with six mismatch samples at typical.
   * - J3
     - At slow_cold and PD = 0.25 V the code error is 41.8%, because code 4 needs nearly all of one
       minimum isolation device.
     - blocking
     - Change withdrawn. Isolation devices scaled with the bit weight would be needed.
     - Copy of ``injleak`` with PD at 0.25 V.
   * - J4
     - At ff, 1.08 V and 70 C the code-0 leakage is 0.87 pA and the edge charge 0.123 fC.
     - major
     - Change withdrawn.
     - ``injleak`` at the crossing.
   * - J5
     - At fast_hot and PD = 0.35 V the edge charge is 0.116 fC.
     - minor
     - Change withdrawn.
     - Copy of ``injleak`` with PD at 0.35 V.
   * - J6
     - The unit sinks, unchanged by this attempt, spread from 9.4 to 20.5 pA over six mismatch
       samples at typical, and the code error from 9.3 to 72%, which can take a self-test step under
       40%.
     - major
     - Not fixed. It bears on the self-test, which is not built yet.
     - ``injleak`` with six mismatch samples at typical.

Condition of use
----------------

One finding from whole-pixel runs outside the project, reported in issue 17 and not rerun here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering bench and figure
   * - U1
     - EN high through power-up: RUN rises with the supply, the hold is skipped and both requests
       latch.
     - major
     - Not fixed in the circuit; EN must stay low until the supply settles.
     - None; benches raise EN after power-on.
