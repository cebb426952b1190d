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
