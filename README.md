# MosaicPixel

MosaicPixel is an ON/OFF temporal-contrast event pixel for a wearable eye-tracking sensor on IHP SG13G2, built from sg13_lv transistors and cap_cmim capacitors. A logarithmic photoreceptor holds its photodiode at 0.3 V and adapts to the background light. A rectifying temporal differentiator in its feedback loop turns each change of log intensity into an ON or an OFF charge, which is integrated against a leak. When an integrator trips, the pixel raises its own ON or OFF request over a four-phase handshake and is reset for a refractory time. The pixel powers down between frames, wakes up through a hold, and carries a 3-bit test-current injector for light-free production test.

This second cut is the whole pixel at transistor level with the receiver logic that answers it, and the core (photoreceptor, differentiator and both integrators) drawn with the kit's PCells. Every bench that instantiates the core simulates its extracted netlist, and the other blocks are simulated from their schematics in ngspice with the PDK's models. The results name the run that made them and say which figures come from the extracted core.

## Block diagram

```
                 VDD ──┬─────────────────────────────────────────────────────────┐
                       │ header (EN)                                             │
   PD ──┬── Mfb ◄── FB ┤                                                         │
        │              │       ┌── Mon ── ON mirror (limit VLIMP) ──► INT_ON ──► trip ──► REQ_ROW_N
   photo-   Mn ──► AMP ┼───────┤                                       │        handshake   REQ_ON_N
   diode    (Mp: VPR)  │       └── Moff ── limit (VLIMN) ──────────► INT_OFF ─► trip ──► REQ_OFF_N
        │              C (500 fF) on FB                               leak to VREST, reset from C_refr
   injector (TEST2..0, VTEST)                                         ACK_ROW, ACK_ON, ACK_OFF
                                                                                          │
   periphery: VPR replica, VREST replica, request-line pull-ups ──────────────────────────┘
```

| Block | Cell | Contents |
|---|---|---|
| Photoreceptor | cells/photoreceptor.spice | supply header, feedback follower Mfb, amplifier Mn with load Mp, seven unit capacitors from FB to PD |
| Differentiator | cells/differentiator.spice | sixteen unit capacitors on FB, Mon and Moff with a class-AB level shift of ratio 980, ON mirror, follower current limits, RUN switches, steering into SETTLE during the hold |
| Integrator | cells/integrator.spice | one unit capacitor as C_int, a 0.15/28 um pFET leak to VREST, a two-device reset (used for ON and OFF) |
| Handshake | cells/handshake.spice | trip stage of eight stacked units against VREST, request latch, open-drain request pull-downs, C_refr (used for ON and OFF) |
| Wake-up hold | cells/wake.spice | EN inverter, minimum-hold timer, settle comparator on SETTLE against VSET, RUN latch |
| Injector | cells/injector.spice | unit sinks of weight 1, 2 and 4 behind a pFET isolation device whose gate rail tracks PD |
| Core | cells/core.spice | photoreceptor, differentiator and both integrators; drawn by layout/core.py |
| Pixel | cells/pixel.spice | core, both handshakes, wake-up hold, injector |
| Periphery | cells/periphery.spice | VPR replica, VREST replica with 1 pF, request-line pull-ups |

The bench bias generators in benches/include (bias_loop, bias_handshake, bias_injector, bias_wake) are stacks of the same units as their pixel copies, each fed by one bench current.

| Bias net | Generator | Units | Bench current | Line capacitor |
|---|---|---|---|---|
| VAB | bias_loop | sixteen 0.15/0.13 um nFETs in series | 100 pA | none beyond the generator |
| VLIMP | bias_loop | three 0.15/8 um pFETs in series | 30 pA | none beyond the generator |
| VLIMN | bias_loop | sixteen 0.15/0.13 um nFETs in series, down to VREST | 120 pA | none beyond the generator |
| VLEAK | bias_handshake | four 0.15/4 um pFETs in parallel, sources on VREST | 2.8 pA each (11.2 pA) | 1 pF |
| VTRIP | bias_handshake | one 0.6/4 um pFET | 8 nA | 1 pF |
| VREFR | bias_handshake | four 0.3/0.13 um nFETs in series | 0.4 nA | 1 pF |
| VPU | bias_handshake | one 0.5/1 um pFET | 100 nA | 1 pF |
| VSET | bias_wake | four 0.15/16 um sense units in parallel | 15 pA each (60 pA) | 1 pF |
| VTEST | bias_injector | four stacks of eight 0.15/0.13 um nFETs in series | 18 pA each (72 pA) | 1 pF |
| VPDREF | benches/include/rig.spice | a 0.3 V source through 10 kOhm | | none |

The results tables are for these generators and currents. Two benches depart from them: loopgain sets the limit current to 120 pA (VLIMN 480 pA), so that the limits do not hide the followers' transconductance, and floors, reqline and hold take VPDREF straight from the 0.3 V source.

**Power-up and wake-up.** When EN rises, the wake-up hold lets the loop settle with the follower limits bypassed, and the RUN latch sets once the minimum-hold timer has run out and the settle comparator finds the current into SETTLE under the VSET reference. EN must be low until the supply has settled. The RUN latch is cleared only while EN is low, so if EN is high through power-up the wake-up hold is skipped and the pixel fails to start as specified.

![The drawn core](doc/layout.png)

The drawn core (doc/layout.png, made by `make layout-png` from build/gds/core.gds). The capacitor array below the transistors holds C (16 units) and the FB-to-PD capacitor (7 units) in a common-centroid arrangement, and both C_int (one unit each) in its top inner row, inside a ring of dummy units. The integrator's devices, the OFF follower and the level shift sit above the array's outlets, so that INT, FB and GOFF stay short. Substrate ties sit along the nFET row, and one below the middle of the level shift's follower, so that every part of the N+ active lies within 20 um of a tie (the kit's latch-up rule LU.b). `make layout` checks this with tools/latchup.py, because the kit's rule deck in the sign-off DRC flags an N+ active shape only when no part of it comes within 20 um of a tie.

## Results

The figures below come from one whole `signoff run signoff/mosaicpixel.toml` of this revision on 8 cores (a worktree of commit 618b206, the second drawn core, before the pending list and the README were brought up to date). Every bench that instantiates the core (every whole-pixel bench, and dcop, leak, trip and restcur) simulates the core's extracted netlist from `signoff extract`; the handshakes, the wake-up hold, the injector and the periphery are simulated from their schematics, and loopgain, floors, hold and tripoffset instantiate schematic children of the core. The core's own row comes from `signoff run signoff/core.toml`. A row's figure is the worst over its `at` points at that corner. "n/m" marks a corner where at least one run gave no figure, because ngspice stopped with 'timestep too small' at the first request-latch edge after EN, or an operating point failed. Every row that is not met at every corner stands in `signoff/pending`, with its best figure.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| step_detect | at least 1 event | 1 (-30% at 10 nA), 0 (+30% at 10 nA, both at 10 pA) | n/m | 0 (-30% at 10 pA), n/m (-30% at 10 nA) | open |
| step_no_wrong_sign | at most 0 events | 0 | n/m | 2 (-30% at 10 pA), n/m (-30% at 10 nA) | open |
| constant_quiet | at most 0 events | 0 | 0 at 100 pA and 1 nA, n/m at 10 pA and 10 nA | 6 at 10 pA and 10 nA, n/m at 100 pA and 1 nA | open |
| settle_slow_cold | at most 0 events | (slow_cold only) | n/m | (slow_cold only) | open |
| loop_overshoot | at most 20% | 24.1% | n/m | 28.8% (+30%), n/m (-30%) | open |
| wakeup_time | at most 500 us | 1518 us | n/m | 2062 us | open |
| wakeup_quiet | at most 0 events | 11 | n/m | 3 | open |
| powerdown_current | at most 20 nA at 70 C | 12.3 nA (10 nA, 1.32 V), n/m (dark, 1.32 V, 70 C) | 10.8 nA (10 nA, 1.32 V) | 19.6 nA (10 nA, 1.32 V) | open |
| quiescent_current | at most 100 nA | 62.0 nA (10 nA), 54.6 nA (10 pA) | (typical only) | (typical only) | met |
| mismatch_quiet | at most 0 events, 20 samples | 1 to 8 events in 18 samples | | | open |
| mismatch_fire_on | at least 1 event, 20 samples | 0 in 14 samples | | | open |
| mismatch_fire_off | at least 1 event, 20 samples | 1 in every sample | | | met |
| function_typical | at least 4 of 5 light edges between 100 pA and 200 pA | 4 of 5 | (typical only) | (typical only) | met |
| function_corners | at least 4 of 5 light edges between 100 pA and 200 pA | 4 of 5 | 3 of 5 | 4 of 5 | open |
| latency_low_light (stretch) | at most 100 us | no event at 10 pA | n/m | 1814 us (+30%), no event (-30%) | stretch, missed |
| threshold_nominal, threshold_flatness (stretch) | 15 to 25%; at most 30% | not finished in its limit | n/m | not finished in its limit | stretch, not measured |

With 30% edges at 100 pA the pixel fails these rows at typical, because the +30% edges give no event (see step_detect). Run behind it: the function bench at typical on the extracted core, outside CI on this revision, with its light changed to five 30% edges 5 ms apart from 100 pA (up, down, up, down, up); 2 of 5 edges, no ON event, and an OFF event on each -30% edge.

Rows of the project at every corner (block benches and whole-pixel cases):

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| wake_step_detect, wake_step_no_wrong_sign | at least 1, at most 0 | 0 and 10, 8 wrong | 0 (+30%), n/m | 2 and 4, 3 wrong | open |
| wake_long_off_quiet, _step, _wrong | 0, at least 1, 0 | 1, 10, 0 | n/m | 0, 4, 1 | open |
| wake_dimmed_quiet, _step, _wrong | 0, at least 1, 0 | n/m | n/m | 1, 1, 3 | open |
| rest_current | 0.5 to 2 | n/m | n/m | -0.87 (OFF channel) | open |
| bias_floors | at most 0.1 | 0.0094 | n/m | 0.151 | open |
| zero_input_current | at most 0.13 pA | 0.25 pA | n/m | 3.45 pA | open |
| amp_headroom | at least 200 mV | 458 mV | n/m | 848 mV | open |
| off_headroom | at least 3 UT | 4.07 | n/m | 3.09 | open |
| pd_level | at most 50 mV | 3.4 mV | n/m | 6.0 mV | open |
| loop_phase_margin | at least 60 degrees | 70.8 | n/m (OFF 36 to 42) | 93.3 | open |
| leak_current | 0.8 to 1.6 pA | 1.28 | 1.52 | 0.87 | met |
| leak_floor | at most 0.1 | 0.0006 | 0.0057 | 0.018 | met |
| integrator_sources | at most 0.13 pA | 0.135 pA | 0.199 pA | 3.11 pA | open |
| trip_level, trip_offset | 40 to 65 mV; sigma at most 6 mV | 51.9 mV, sigma 4.9 mV (tripoffset, 20 samples) | 43.4 mV | 60.3 mV | met |
| request_swing, vrest_level, vrest_kick | at least 0.9; at least 120 mV; at most 5 mV | 1.00, 315 mV, 3.49 mV | 1.00, 417 mV, 2.60 mV | 1.00, 199 mV, 4.66 mV | met |
| request_line_rest | at least 0.9 | 1.00 | 1.00 | 0.997 | met |
| hold_release, hold_minimum | 5 to 20 pA; 40 to 150 us | 9.8 pA, 103 us | 9.1 pA, 79 us | 12.4 pA, 66 us | met |
| injector_code0_leak, _en_low_leak, _code_error | at most 0.5 pA, 0.5 pA, 10% | 0.10 pA, 0.05 pA, 0.7% | 0.04 pA, 0.02 pA, 0.06% | 0.39 pA, 0.09 pA, 3.4% | met |
| injector_code_edge | at most 0.1 fC | 1.40 fC | 1.15 fC | 1.90 fC | open |
| core_int_rise (signoff/core.toml, extracted) | 5% windows | 31.1 mV | 49.7 mV | 75.9 mV | met |

With the core's schematic and without wire estimates, step_detect was met at typical for three of four steps, loop_overshoot was 15.8%, every measured mismatch sample stayed quiet under constant light and fired on both steps, and function gave 5 of 5 light edges between 100 pA and 200 pA. The second drawn core still carries 11.4 fF of wiring on INT_ON beside its 22.3 fF capacitor and 45.8 fF on GOFF. GOFF, the OFF follower's gate, then comes down over more than a millisecond after EN, the hold ends before it has arrived, and the OFF channel fires after every wake-up. The design failures describe it.

The self-test, model, sequencer, reset and flow rows have no bench yet and stand in `signoff/pending`. `signoff run signoff/core.toml` ends SIGNOFF PASS in its own run: zero DRC errors in the kit's deck, an LVS match of 119 devices and 18 ports, 363 fF of extracted wiring over 13,558 um², the core row at every corner (31.1, 49.7 and 75.9 mV), and the planted layout fault caught (clean-clone CI run on commit 09d15b4).

Run time of the clean-clone run of `bash .ci/run` on commit 09d15b4 (empty HOME, a copy of the shared lock beside it, nothing else running), which passed in 36 minutes of wall time on 8 cores: the latch-up check of the drawn core found no part too far from a tie, pytest 110 passed, the receiver testbench 462 passed and 0 failed, the specification check 2109 s (SIGNOFF OPEN, 16 of 53 items passed, every failure pending), the planted circuit fault 20 s, and `signoff/core.toml` SIGNOFF PASS with its layout fault caught. A bench's thread time is the sum of its runs' wall times, taken from the file times of their run folders, with eight runs at once, so each figure includes the load of the others.

| Bench | Runs | Thread time | Longest run |
|---|---|---|---|
| function | 3 | 90 min | 30.8 min |
| mismatch | 20 | 71 min | 4.3 min |
| step | 18 | 38 min | 3.9 min |
| constant | 12 | 38 min | 5.2 min |
| ringing | 6 | 16 min | 3.4 min |
| wakecase | 6 | 14 min | 6.5 min |
| trip (on the core) | 3 | 13 min | 5.2 min |
| wakeup | 3 | 12 min | 6.8 min |
| powerdown | 12 | 8 min | 1.0 min |
| threshold | 3 | 8 min (each run stopped with timestep too small) | 6.7 min |
| quiescent | 2 | 4 min | 3.1 min |
| tripoffset (20 mismatch samples) | 20 | 2 min | 0.2 min |
| floors, loopgain, dcop, leak | 12 | 7 min | 1.7 min |
| restcur, reqline, hold, injleak | 18 | 5 min | 0.6 min |
| total | 138 | about 325 min | |

Against the budget below (30 minutes on 8 cores, 120 minutes of thread time, no run over 5 minutes), the run misses all three.

Noise values that start at EN, a 20 us largest step in the noisy benches and the receiver clock from shortly before EN cut a typical step run from 300 to 164 s and a typical function run from 26 to 18 minutes on the schematic. The extracted core and the pixel firing at fast_hot took that back: the mismatch samples fire under constant light on the extracted core, and every fast_hot run fires continuously through the ON copy's floor. The total stays far over the budget below, and the overrun is in the pending list.

## Simulation budget

The whole `signoff run` must finish within 30 minutes on 8 cores, with no transient over 5 minutes on one thread and at most 120 minutes of ngspice thread time in all, so that CI also passes on a machine with 2 cores. Each bench has its share of the thread time, set before the corner work from the run counts and the first cut's run times with the pixel quiet.

| Bench | Runs | Budget of thread time |
|---|---|---|
| step (rows step_detect, step_no_wrong_sign, latency_low_light and the two wake-step rows) | 18 | 25 min |
| constant | 12 | 20 min |
| mismatch | 20 | 20 min |
| threshold | 3 | 12 min |
| wakeup and its cases after a long power-down and after a light change | 9 | 10 min |
| function | 3 | 8 min |
| block benches (dcop, loopgain, loopstep, floors, leak, trip, reqline, hold, injleak, restcur, receiver) | about 35 | 8 min |
| ringing | 6 | 5 min |
| powerdown | 12 | 5 min |
| planted faults | 1 to 3 | 4 min |
| quiescent | 2 | 2 min |
| total | | 119 min |

## Building and testing

The project needs the sign-off tool `signoff`, ngspice 45 with the PDK's OSDI models, Icarus Verilog, Python 3 with pytest, and the IHP SG13G2 PDK under `PDK_ROOT`. `signoff` judges every row of the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in `signoff/pending`, which lists each unmet figure and each part not built yet.

| Command | What it does |
|---|---|
| `make` | builds the receiver logic from source (build/receiver.vvp), draws the core (build/gds/core.gds) and runs the function bench at typical on its extracted netlist, printing its figures |
| `make layout` | draws the core with layout/core.py under `$PYTHON_EXE` (build/gds/core.gds), then fails if any part of its N+ active lies more than 20 um from a substrate tie (tools/latchup.py, LU.b) |
| `make test` | builds the logic and the drawn core, runs the measurement tests (pytest), the receiver's Icarus testbench, `signoff run signoff/mosaicpixel.toml` and `signoff run signoff/core.toml`, then prints `signoff/pending` |
| `make sim BENCH=step CORNER=slow_cold` | draws the core and runs one bench at one corner |
| `make layout-png` | redraws doc/layout.png from the GDS |
| `make crossings` | outside CI: each block's shortest bench at the crossings of process, supply, temperature and passives, with its table in build/crossings/results.md (recorded in doc/crossings.md) |

`signoff/mosaicpixel.toml` holds every row of the specification and the project's block rows, with the core's extracted netlist wherever a bench instantiates the core, and a planted circuit fault (the wake-up timer's sink built from four units instead of sixteen) caught by hold_minimum. `signoff/core.toml` is the drawn core's configuration of kind analog: DRC in the kit's deck, LVS, extraction and the core's own row on the extracted netlist, with a planted layout fault.

CI runs `bash .ci/run`, which installs pytest and calls `make test`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | the pixel's blocks as hand-written SPICE subcircuits |
| benches/ | ngspice benches; benches/include holds the photodiode model, bias generators, auto-acknowledge, shot noise and the receiver link |
| rtl/ | the four-phase receiver in SystemVerilog and its d_cosim wrapper |
| tools/ | event, waveform and threshold measurement code, the crossings runner and the drawn core's latch-up check |
| tests/ | tests of the measurement code and the receiver, test cases, planted faults |
| layout/ | the KLayout script that draws the core |
| signoff/ | the locked limits, the configurations and the pending list |
| doc/ | the design review, the design failures, the crossing runs and the picture of the drawn core |
