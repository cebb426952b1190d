# Design failures

Each entry names the failure as it was seen in simulation, its cause and the fix. Figures are from the schematic at the typical corner unless another corner is named.

## Photoreceptor and differentiator

**Operating point of the closed loop does not converge.** A plain operating point of the photoreceptor with the differentiator failed at 10 nA and settled on a latched state at slow_cold. FB has no DC path but the two followers, whose standing current is about 1 pA, so the matrix is nearly singular. The block benches hold FB with a source that is set where its current is zero, found by a DC sweep downward from 0.95 V. Every whole-pixel bench starts from power-down instead: EN rises at 10 us and FB settles during the wake-up hold, where the follower current is not limited.

**Phase margin of 33 degrees at 100 pA.** With a 30 pA follower limit the photodiode pole cost most of the margin. A cap_cmim of 150 fF from FB to PD cancels that pole and raises the margin to 86 degrees, and the capacitor on FB is cut to 350 fF so that the total stays 500 fF. Its cost is that PD falls to about -0.43 V in power-down under light and pulls FB with it.

**Standing current of Mon and Moff varied between corners.** Devices of different lengths in the class-AB replica tracked poorly. Mon and Moff are now 14 series units of 0.15/0.5 um, and the level-shift follower and diode are 14 parallel units of the same device, so the ratio of 196 comes from identical units.

**Gate tunnelling out of FB and into INT.** An nFET RUN switch with its gate at VDD tunnels 9 pA (typical) to 84 pA (fast_hot) into INT, and a 0.15/20 um feedback follower put a 2.8 pA imbalance on FB at 10 nA. The RUN switches are pFETs, DOFF is steered to VSS by a pFET, and the feedback follower is built from short units with little gate area.

**OFF branch without headroom at low light.** With a long feedback follower FB sat at 0.308 V at 10 pA, below VREST (0.314 V), so Moff could not source into INT_OFF. The feedback follower is now four series units of 0.15/0.13 um, whose halo threshold lifts FB to about 0.48 V at 10 pA and 0.70 V at 10 nA.

**OFF switch choked the limit current.** A 0.15/0.5 um pFET switch whose source sat near 0.28 V passed only about 30 pA. The OFF path is now Moff, a 1/0.13 um switch and the limiter, in that order.

## Integrator, handshake and wake-up hold

**VREST near VSS.** A single long input device put VREST at about 0.1 V at typical and 0.01 to 0.03 V at fast_hot, because long sg13_lv nFETs have the lower threshold. The trip input is a stack of four 0.3/0.13 um devices, which gives 0.314, 0.424 and 0.192 V at typical, slow_cold and fast_hot.

**Gate current from the trip node into INT.** At fast_hot the top input device passed 1.27 pA from the trip node into INT, which cut the net leak to 0.6 pA. A cascode biased by VREST now keeps the input drains near VSS.

**Request never withdrawn at slow_cold.** RST charged through two series nFETs stopped near 0.65 V, which left the reset device off against VREST at 0.42 V. RST is now charged by a pFET driven from a NAND of the two acknowledges, and C_refr is 12 fF.

**Wake-up timer drew 1.3 uA after the hold.** At fast_hot the timer pull-up fought the timer sink, and the first inverter stayed near its threshold. One nFET now shorts 15 of the 16 sink units once RUN rises, and the pull-up is 0.15/2 um.

**Timestep too small at the RUN edge.** Whole-pixel runs stopped when RUN rose at the end of the wake-up hold. The charge tolerance (default 10 fC) was about the whole charge of the bias nodes. The spice options now hold chgtol=1e-16 and rshunt=1e13.

## Whole pixel

**No event on a 30% step at 10 nA.** The first assembly had an effective gain of about 5 from FB to INT and a trip of 81 mV, so INT peaked 70 mV above VREST and never tripped. The charge reaches INT over a few hundred microseconds, and the leak takes its share meanwhile. The trip is now set by N = 4 (54 mV at typical) with the trip bench current halved to 8 nA, so that VREST is unchanged. Both signs now fire at 10 nA.

**Injector leaks 1.9 pA into PD at fast_hot.** The isolation pFET with its gate at VDD tunnels through its gate into PD, against a 0.5 pA budget (0.34 pA at typical). At slow_cold the same device, with V_SG equal to V_PD, limits code 7 and the code error reaches 56%. Neither is fixed yet.

**Operating point fails in power-down at low light and 70 C.** With EN low, the header off and 1 pA or less of light, VDDS and PD are held only by femtoampere paths, and ngspice's operating point failed at 1.32 V and 70 C (NaN on every node). The spice options hold rshunt=1e13, which puts 0.1 pA per volt from every node to VSS. Per node that is under the standing current of the followers, but the review of the first cut showed that the 13 inner nodes of each follower stack add up to 0.65 to 0.94 pA, which the ON mirror copies into INT_ON and which the OFF stack loses before DOFF. The rest currents in restcur and dcop and the rest levels in the mismatch run carry this artefact. Not fixed yet.

**Timestep too small on the request edge.** With the kick follower on INT, whole-pixel runs at 70 C stopped with 'timestep too small' during an event, while runs without the kick, with a smaller time step or with more charge on the request node went through. The request node now carries 5 fF, more than its wire and gates need, so that ngspice resolves the kick edge.

**Requests at 10 pA never reached a logic low.** INT climbs so slowly at 10 pA that the trip stage crossed its threshold over about 150 us. The request pull-downs turned on gradually, the acknowledge answered at half swing, and the reset ended the cycle before REQ_ON_N fell below 0.3 VDD. A 2 fF capacitor from the request to INT now kicks INT upward once the trip starts, so every request swings fully. The capacitor first gave 'timestep too small' at every event and was replaced by a weak nFET follower from VDD to INT, gated by the request. With the receiver's slow acknowledge the follower kept pushing INT up and, once the reset closed, pushed its current through the reset into VREST, which rose to 0.49 V and held both channels' requests asserted. The capacitor came back, with 5 fF on the request node (next entry), and both problems were gone at typical.

**Constant-light events in a fifth of the mismatch samples.** At typical, 6 of 19 measured samples fire under constant light at 100 pA, with INT rising up to 126 mV above VREST. The ON copy carries about twice the standing current of Mon, so at rest it sources about 0.7 pA net into INT_ON against a leak of about 1.4 pA, and mismatch of the copy and the leak takes some samples over the trip. Not fixed yet.

**Timestep too small at the corners.** At slow_cold most whole-pixel runs stop at the end of the wake-up hold (190 to 250 us), and several operating points fail outright. At typical one wake-up run stopped 0.5 ms after enable. Option changes (chgtol, abstol, reltol) only moved the failure. The regenerative edges of the hold timer's latch and of the request kick are the suspects. Not fixed yet.

**The pixel fires continuously at fast_hot.** At fast_hot every bench sees 4 to 9 events per millisecond of both signs under constant light. The zero-input currents into INT exceed the leak, as the loop cells showed before assembly (15 to 18 pA into INT_ON). Not fixed yet.

## Departures from the plan

The first cut departs from the plan in the following places. Each departure is kept, with the reason that made it necessary.

| Departure | Reason |
|---|---|
| C is 350 fF on FB plus 150 fF from FB to PD | the PD pole cost most of the phase margin at 100 pA |
| The OFF current goes from Moff straight into INT_OFF, with no split copy | a current limit in series with one branch of a split would limit that branch alone and break the split ratio at the limit |
| The follower limit is two biases, VLIMP and VLIMN | the ON limit sits on the pFET side from VDD and the OFF limit on the nFET side referenced to VREST |
| The followers are not limited during the wake-up hold | FB must settle from any state within the hold, including an empty C |
| Mon and Moff are 14 series units, the level shift 14 parallel units | a standing-current ratio of 196 from identical units tracks over the corners |
| Mfb is a stack of four short units | FB must sit high enough above VREST for the OFF branch at 10 pA |
| The trip is set by N = 4, with a stacked and cascoded input | a trip of 81 mV at N = 8 was out of reach of the charge at 10 nA, and a single input device put VREST near VSS |
| A 2 fF capacitor kicks INT from the request | a slow INT ramp at 10 pA gave requests that never reached a logic low |
| RST is charged by a pFET from a NAND of the acknowledges | two series nFETs left RST too low at slow_cold to reset INT |
| The EN inverter and the hold timer are a cell of their own (wake) | every block needs EN_N, RUN and RUN_N, and the timer is not part of any one channel |

## Second cut: integrator, handshake and VREST replica

Figures in this section are from the block benches `leak`, `trip` and `reqline` on the schematic, at typical, slow_cold and fast_hot in that order.

**VLEAK generator collapsed at fast_hot.** The drain junction of each 0.15/4 um generator unit feeds about 0.3 pA into VLEAK at 70 C, most of the 0.4 pA bench current, so the leak at fast_hot fell to a fifth of its typical value. The generator is now four 0.15/4 um units at about 2.8 pA each (11.2 pA of bench current), and the pixel's leak device is one 0.15/28 um pFET, seven times a unit's length. The leak at INT = VREST + 35 mV is 1.25, 1.52 and 0.88 pA, and the floor ratio of generator and leak device is at most 0.019.

**The leak grows with INT.** The pixel's leak device has INT as its source, so at VREST + 35 mV it carries 2.3 to 3.4 times the current of a unit of the same length, more when cold. The bench current is set for that ratio, not for a copy ratio of one.

**Reset floor at fast_hot.** One 0.15/0.13 um reset device passed about 0.5 pA from VREST into INT at fast_hot. Two devices in series pass 0.19 pA, and with the trip input's gate current (0.20 pA) and the leak device's junction (0.22 pA) the integrator and trip stage together sink 0.10, 0.04 and 0.23 pA net from INT.

**Request kick through INT.** The 2 fF capacitor from the request back into INT closed a regenerative loop through a picoampere node and stopped ngspice at slow_cold. It is replaced by a latch after the trip stage (an inverter and two cross-coupled NOR gates), set by the trip and cleared by RST or RUN_N. INT sees only the trip gates, the 5 fF request capacitor is gone, and a 0.1 mV/us ramp of INT gives a full request swing at every corner. A pixel now holds its request until it is acknowledged.

**Trip offset of 12.5 mV.** The trip input is now a stack of eight 0.6/0.13 um units under a 0.6/4 um load, four times the area of the first cut. Over 20 mismatch samples at typical the trip is 52.0 mV with a sigma of 4.9 mV (41.5 to 59.1 mV).

## Second cut: photoreceptor and differentiator

Figures in this section are from the block benches `dcop`, `floors`, `loopgain` and `loopstep` on the schematic.

**ON copy at its floor at fast_hot.** Mon's standing current at fast_hot (1.6 pA) lies below the V_GS = 0 floor of the long ON mirror diode, so the diode's V_SG collapses to a few millivolts and the copy conducts its own floor, 8 to 13 pA, into INT_ON. Narrower or longer mirror devices do not change this. A mirror whose supply was clamped 0.2 V under VDD, with its gate lifted by a pFET follower, cut the current to 2.4 pA at fast_hot but took the ON loop gain at typical and 10 nA down to -14 dB for lack of headroom above FB. Not fixed in this cut. The three recorded attempts are the cascoded mirror, the clamped mirror and the two stacked 0.15/8 um units with wells on VDD (3.8 to 5 pA into INT_ON). A proportional mirror copies max(standing current, diode floor) into INT, so both must stay under a third of the leak, about 0.4 pA at fast_hot. A 0.15 um wide pFET floors near 3 pA per 8 um of length at fast_hot, so the diode would need about 60 um of length, some 9 um2 of gate per device and over 100 fF on the mirror node, against the 15 fF (3% of C) that keeps the mirror from delaying the charge. The row is held out of reach of this mirror, and the ON channel fires under constant light at fast_hot.

**Bias generators below their floors.** The VAB, VLIMP and VLIMN generators and their pixel copies are now stacks of identical short units (sixteen 0.15/0.13 um nFETs for VAB at 100 pA, three 0.15/8 um pFETs for VLIMP). No nFET stack carrying 30 pA clears the floor rule at fast_hot, so the OFF limit (VLIMN) carries four times the ON limit current.

**Fourteen-unit Moff stack leaked at fast_hot.** Moff is now one 0.15/7 um pFET with its well on FB, and both INT switches are 0.15/0.5 um pFETs with their well on INT and their gate low while running, so no gate at VDD faces a picoampere node.

**DC balance search failed at slow_cold.** The FB sweeps of `dcop` stopped with 'trouble with dphoto' near the balance point. `dcop` and `loopstep` now let the loop settle from FB = 0.95 V in a transient under a light that ramps up after t = 0.

**Settle copy loaded the ON diode.** The copy that steers the ON current into SETTLE during the hold had its gate switched through a pFET with an nFET to VSS. At fast_hot that nFET's floor (about 300 pA) flowed out of DON through the diode, so SETTLE saw 320 pA at zero input and the hold never ended. The settle copy now takes its gate from DON directly, with only its source switched, and RUN rises at fast_hot.

**Loop-gain bench gave no figure.** In the sign-off run the bench's settling transient started from an operating point, which failed at typical and slow_cold, and at fast_hot a 1 us RUN edge stopped ngspice with timestep too small. Its coupling capacitor at the loop break also shared charge with the FB-to-PD capacitor, so the Mfb gate sat off FB, and its check on the ac result compared plot names, so it never caught a missing ac. The bench now starts from a power-on with the followers unlimited until RUN rises over 50 us, drives the Mfb gate at FB plus the ac signal, takes the OFF and the ON state from one transient per light, pins the settled levels through inductors and checks the pin currents before the ac. It gives 70.8 degrees at typical and 93.3 at fast_hot.

**OFF phase margin at slow_cold.** The OFF side has 42.0, 36.0 and 38.5 degrees at 100 pA, 1 nA and 10 nA at slow_cold, against 60. The amplifier gain from PD to AMP is 43 dB there and the OFF crossover 25 to 27 kHz, while the pole at AMP, which drives Mon and the level-shift follower, lies near 20 kHz and costs about 54 degrees. At 1 nA and 10 nA the ON side does not settle at all, because AMP rests 33 and 8 mV under VDD (the headroom failure above). Not fixed.

**OFF loop gain at fast_hot and 100 pA.** AMP settles at 0.147 V, the amplifier gain is 4.7 dB and the loop gain at 10 Hz only 1.4 dB, so the 147 degrees printed there say little about regulation. At 1 nA the loop gain is 17.9 dB. Not fixed.

## Second cut: wake-up hold and injector

Figures in this section are from the block benches `hold` and `injleak` on the schematic.

**Comparator collapse at fast_hot.** A 0.3/1 um pFET pair with its well on the tail let the tail fall to the input level at fast_hot. A long 0.15/4 um pair keeps the tail above the inputs.

**Comparator bias raced the RUN latch.** The comparator bias was first cut by RUN_N, so the comparator lost its output drive while RUN was only half set. At fast_hot the latch stalled, and in the whole pixel ngspice stopped with 'timestep too small' at the RUN edge. The bias now follows EN alone, at a cost of about 1.5 nA while enabled at typical.

**Idle injector units leaked into the sum node.** Units cut off by switches at V_GS = 0 passed their fast_hot floor into the sum node, which gave a code error of 77%. Idle units are now steered to VDD, and a pFET clamp driven by the enable holds the idle sum node below PD, because a floating sum node forward-biased the isolation device's drain into PD (-1.4 pA).

**Isolation device tunnelled into PD.** The isolation gate now sits on a rail that tracks PD about 0.5 V above it when the injector is off, instead of at VDD. Leakage into PD with code 0 is 0.10, 0.04 and 0.40 pA at typical, slow_cold and fast_hot, and the code error 0.7, 0.1 and 3.3%.

**Charge on a code edge.** Idle unit nodes sit near 0.65 V and fall to about 0.3 V when switched in, and the sum node is pulled to 0 V while EN is low, so a code or EN edge puts 1.2 to 1.9 fC into PD against 0.1 fC. Three attempts (cut-off units with a dummy, 4.1 to 6.0 fC; units steered to VDD with a rail capacitor, 2.9 to 4.9 fC; a sum clamp, a 0.4 um isolation device and an 18 pA unit, 1.2 to 1.9 fC) are recorded. Parking the idle nodes near PD needs a PD-level replica, which is not built.

**Charge on a code edge, fourth attempt, withdrawn.** Each bit's units were steered either to PD through their own isolation pFET or to a park node through an identical twin, both with their well on the unit node. The park node was a copy of PD made by a sense pFET and a matched diode fed with fourteen unit copies through a cascode, spare sinks kept its load at seven units, and cross-coupled drivers kept the isolation device and its twin from overlapping. At PD = 0.3 V this put 0.064, 0.048 and 0.083 fC into PD on a code or EN edge at typical, slow_cold and fast_hot. The independent review of the change (design review, rows J1 to J4) then showed that the park reference does not restart after a power-down under light at slow_cold (the injector sank about 109 pA from PD at code 0 for 20 to 30 ms after EN), that park rests on a difference of two currents, so three of six mismatch samples at typical exceeded 0.1 fC, that code 4 needs nearly all of a minimum isolation device at slow_cold (a code error of 42% at PD = 0.25 V), and that at ff, 1.08 V and 70 C the code-0 leakage reached 0.87 pA. The cell was withdrawn and the previous injector stands, with its code-edge charge of 1.2 to 1.9 fC. The shorter injleak bench of this attempt was kept, because it gives the previous cell's figures within 0.5%.

## Second cut: whole pixel

**Operating point of the power-down start without rshunt.** With rshunt removed, the operating point at t = 0 failed at every corner, because PD, VDDS and FB are held only by femtoampere paths in power-down. Every whole-pixel run now starts from a power-on: the supplies and the light ramp up from 0 V in the first 5 us with all nodes at 0 V (uic), which is also the empty-C state, and EN rises at 100 us.

**Timestep too small at the EN edge at slow_cold.** With EN rising 10 us after the power-on, the bench bias generators were still charging (VAB at 0.19 of its 0.30 V), and ngspice stopped at the EN breakpoint. EN now rises at 100 us.

**Settle copy kicked DON at the RUN edge.** The copy that steers the ON current into SETTLE during the hold had its source and well switched from NTOP to VSS when RUN rose, under a gate on DON. At typical and 10 pA this pulled DON from 1.15 to 0.50 V, and the main copy then passed about 14 pA into INT_ON for 150 us, which fired the ON channel after every wake-up (two ON events and a ready time of 558 us in `wakeup`). The settle copy now keeps its source on NTOP, and a long pFET with its well on its source switches its drain.

**Bench biases still moving at EN.** With 1 pF on each bench bias line and currents of a few picoamperes, VSET took about 5 ms to settle at slow_cold, VREFR about 1 ms and VLEAK about 3 ms. With EN at 100 us the first hold ended when VSET caught up with SETTLE, not when the loop settled, and the leak in the first milliseconds was up to 2.7 times its settled value. EN now rises 10 ms after the power-on, and every window of the whole-pixel benches moved with it.

**Timestep too small at events and at the RUN edge.** At slow_cold, and before the latch estimates below also at fast_hot, ngspice stops with 'timestep too small' within about 1 ms after EN. Waveforms saved up to the failing point show a request latch starting to set on a slow fall of its trip node, and the time step then falls from about 0.2 us to the minimum without one converged point. The instance named in the message is not the cause: with the photodiode replaced by a plain capacitor the same run stops at the same time with 'trouble with node vab'. Four attempts are recorded. (1) Convergence settings in one set of options for every bench: gmin 1e-14 and 1e-13, abstol 1e-14 and 1e-12, reltol 1e-3, vntol 1e-5, chgtol 1e-15, trtol 40, itl4 100, pivtol 1e-20, newtrunc, method trap, maxord 1 (about a hundred times slower) and the KLU solver (which stalled); none passed the latch edge, and several moved it. (2) A shunt capacitance on every node (cshunt of 1 aF and 0.1 fF), which stopped at the same edges. (3) The photodiode junction as a linear capacitor beside a diode without junction capacitance, as a plain capacitor, and as a behavioural junction capacitance; each passed one case by a changed trajectory, none in general. (4) Wire estimates of 1 fF on the latch nodes set, idle and request, where 0.3 to 0.5 fF had been written; they are kept as estimates of about 10 um of local metal. With them every whole-pixel run at fast_hot of a corner sweep but one ran to its end, while at slow_cold the runs still stop at the first latch edge after EN. Those first events at slow_cold come under constant light right after the wake-up hold, so they are a design failure of their own (FB is still settling when RUN rises, review rows S3 and S8). Not fixed.

**Run time spent where nothing happens.** A whole-pixel run spent about 70% of its time points in the 10 ms power-on before EN, because every held value of the shot-noise source is a breakpoint and the largest step was 5 us. The noise now starts at EN, the whole-pixel benches that carry noise take a largest step of 20 us, and the function bench starts the receiver's clock 100 us before EN. At typical a step run fell from 300 s to 164 s with the same events (2 ON events, latency 134 and 130 us), and a ringing run with a 5 us largest step gave an overshoot of 18.3% against 15.8% at 1 us, because the settled level of PD moved by 0.17 mV, so the ringing bench keeps its 1 us step.

**Pixel does not start when EN rises with the supply.** The RUN latch in the wake-up cell is cleared only while EN is low. In whole-pixel runs with EN high through a supply ramp of 10 us or 10 ms, at 100 pA and at typical, slow_cold and fast_hot (runs outside the project, reported in issue 17 and not rerun here), RUN came up with the supply, so the wake-up hold and its limit bypass were skipped. Both requests latched during the 10 us ramp at every corner, and at slow_cold PD was still 3 mV (10 us ramp) and 67 mV (10 ms ramp) 6 ms after the supply was up, against its 0.3 V working point. The project's benches raise EN 10 ms after the power-on, so none of them reaches this case. Fix: a condition of use, in the MosaicPixel overview under Block diagram, Power-up and wake-up. Not fixed in the circuit, which has no power-on clear of the RUN latch.

## Second cut: rows on the extracted core

Figures in this section are from the block benches on the extracted core (`signoff sim signoff/mosaicpixel.toml BENCH`, with the core listed with its layout).

**Extracted core misses a step and fires after wake-up.** With the drawn core in place of the schematic, a +30% step at 100 pA and typical gave no event within 5 ms, and a step 500 us after EN gave one ON event and seven OFF events in the first 0.7 ms after the hold. The extracted netlist puts 19.8 fF of wiring on INT_ON (3.9 fF of it to INT_OFF and 2.9 fF to FB) beside the 22.3 fF capacitor, and the leak bench measures 53 fF on INT with the trip stage against 29 fF in the schematic, so INT rises about 45% less for the same charge. FB carries 50.7 fF of wiring. The second drawn core below shortens the INT wiring; the step at 10 pA is still missed.

**Wiring of the first drawn core, net by net.** The ringing and wakeup benches were run at typical on the first drawn core's extracted netlist with the wiring capacitance of one group of nets taken out at a time (private configurations that give `signoff sim` the edited netlist through the core's `extracted` key; they are not part of the project).

| Wiring removed | Overshoot, +30% at 10 nA | Events after the wake-up | Ready time |
|---|---|---|---|
| none | 24.8% | 11 | 1637 us |
| INT_ON, INT_OFF | 24.5% | 14 | 1518 us |
| FB | 29.5% | 11 | 1538 us |
| AMP | 22.2% | 10 | 1516 us |
| DON, NCOPY, NTOP | 23.0% | 9 | 1454 us |
| PD | 24.3% | 10 | 1515 us |
| GOFF, SHIFT, DOFF, LOFF | 21.3% | 0 | 513 us |
| all of it (schematic) | 15.8% | 0 | 341 us |

The overshoot comes from several nets (GOFF and SHIFT, AMP, DON), and the wiring on FB lowers it, because FB is the loop's dominant pole. The wake-up failure comes from GOFF and SHIFT. In power-down GOFF sits at VDD, and after EN only the 100 pA level-shift sink pulls it down, through about 65 fF of device and 45 to 55 fF of wiring capacitance. Until it arrives the OFF follower is off, so the settle detector sees no OFF current and the hold ends at its minimum timer, about 210 us after EN. GOFF then arrives, FB slides and the OFF channel fires.

**Second drawn core.** The integrator's resets and switches, the two leak devices (in a row of their own) and the OFF follower with its limit were placed at the array's INT and FB outlets, the level shift beside the OFF follower, both C_int units in the top inner row of the array, so that their outlets cross only the dummy ring, and empty tracks beside AMP, DON, SHIFT and GOFF. Extracted wiring (`signoff extract` of commit 618b206), first and second drawn core:

| Net | First | Second |
|---|---|---|
| INT_ON | 19.8 fF | 11.4 fF |
| INT_OFF | 18.8 fF | 13.5 fF |
| FB | 50.7 fF | 43.0 fF |
| GOFF | 54.7 fF | 45.8 fF |
| SHIFT | 53.6 fF | 40.7 fF |
| DON | 27.5 fF | 22.5 fF |
| AMP | 29.3 fF | 30.1 fF |

At typical (`signoff sim`, extracted core) the overshoot fell from 24.8% to 24.1%, and the wake-up still gives 11 OFF events with a ready time of 1518 us. The INT_ON rise in corestep grew from 29.7, 46.0 and 69.2 mV to 31.1, 49.7 and 75.9 mV at typical, slow_cold and fast_hot. Most of the wiring left on GOFF and SHIFT lies inside the 70-finger shift devices, so the layout cannot bring the wake-up back on its own; the circuit must keep the hold until GOFF has arrived. Not fixed.

**OFF follower's gate late after power-down.** In power-down goffup holds GOFF at VDD, and the shift device's diffusion on GOFF, inside the SHIFT well, lifts SHIFT to about 0.1 V under it. After EN, PD's coupling lifts FB by about 0.2 V and AMP sits at its floor, and only the 100 pA sink brings GOFF and SHIFT down. Three pull-downs on GOFF were tried on the second drawn core (cell and layout edited together, LVS matched, wakeup at 100 pA on the extracted core, in a separate work tree):

| Pull-down on GOFF | Typical | fast_hot |
|---|---|---|
| none | 11 OFF events, ready 1518 us | 3 OFF events, ready 2062 us |
| 0.3/1 um pFET, gate on SHIFT, drain on EN_N | 11 events, ready 1547 us | not run |
| 0.15/1 um pFET, gate on AMP, drain on EN_N | 0 events, ready 329 us | 1 ON event, ready 2964 us |
| 0.15/5 um pFET, gate on AMP, drain on EN_N | 0 events, ready 480 us | 0 events, ready 1396 us |

A gate on SHIFT has only the 0.1 V between SHIFT and GOFF to work with. A gate on AMP works at typical, but at fast_hot GOFF rests only 0.19 V above AMP, so the 0.15/5 um device still takes about a seventh of the sink there. With it the OFF headroom at fast_hot falls from 3.09 to 3.04 UT, the zero-input current into INT_ON rises by 0.07 pA, the power-down current at fast_hot rises from 19.58 to 19.78 nA against the 20 nA limit, and the phase margin at typical falls from 70.8 to 69.3 degrees. At slow_cold the wakeup run still stops with timestep too small. The fast_hot ready time stays open because FB then falls slowly at the OFF follower's small drive. The change was not merged in this revision, because it came after the revision's sign-off run had started and has not been through the whole-pixel benches or a review. The next step is to keep SHIFT from rising in power-down, so that a pull-down gated by SHIFT is off at every corner at its operating point. Not fixed.

**FB-held operating point failed at slow_cold.** The block benches held FB at 0.95 V and let go at 50 us, and at slow_cold the operating point failed with 'timestep too small'. The benches that instantiate the core now start from a power-on with every node at 0 V, and FB settles from empty with the follower limits bypassed until RUN rises at 1 ms.

**VREST dragged by a held INT during reset.** Holding INT 35 mV above VREST while RUN was low put 35 mV across the closed reset, which lifted VREST to 0.535 V and VLEAK with it, so the leak read as -0.08 pA. INT is now held at VREST until the reset has released.

**ON mirror still settling when read.** The ON diode node charges at the standing current of about 1 pA, about a millisecond for each e-fold, so 2 ms after RUN rose the core still sourced 0.56 pA into INT_ON against 0.24 pA settled. The leak bench reads at 10 ms and refuses a pin current that moves by more than 0.02 pA in the last millisecond.

**Trip levels taken from the supply at t = 0.** After the move to a power-on start, the trip deck took half the supply from v(vdd) at t = 0, which is 0 V, and found the power-on edges of the lines (a refractory time of 1031 us). Levels now come from the settled supply, and every crossing is measured after the ramp starts.

**Trip offset on the extracted core too slow for CI.** A trip run on the core takes 5 to 9 minutes, because VLEAK needs 3 ms from a power-on, so 20 mismatch samples would cost about two hours of thread time. The offset is a property of the trip stage and its replica alone, so the row trip_offset runs on a deck of the integrator and the trip stage (benches/tripoffset.sp), while trip_level and the other trip rows run on the core.

## Drawn core: design rules

**Level-shift follower too far from a substrate tie (LU.b).** The follower is one 70-finger nFET whose active runs 66 um along the nFET row, with the row's substrate ties at its two ends, so in the layout of commit 80d8059 the part from 95.1 to 123.1 um lay more than 20 um from any tie (tools/latchup.py on that layout). The sign-off DRC runs the kit's rule deck, which flags an N+ active shape only when no part of it comes within 20 um of a tie, so it passed there. Fix: a substrate tie below the follower's middle, which adds under 0.1 fF to AMP, VDDS and SHIFT in the extracted netlist, and `make layout` runs tools/latchup.py, which judges each part of the N+ active.
