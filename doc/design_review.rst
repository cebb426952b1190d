Design review
=============

The plan of the pixel was reviewed before design by reviewers who had no part in it and who worked
concrete cases through it by hand. Each finding below gives the failing case, its severity, the fix
that was taken into the plan or the reason for none, and the bench or run that covers it. The
figures come from the schematic (``signoff sim signoff/mosaicpixel.toml BENCH --corner CORNER``)
at the corner named, unless the row says otherwise. A figure marked *open* misses its budget and
stands in ``signoff/pending`` or in the pending rows of the project.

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
