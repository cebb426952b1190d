# MosaicPixel

MosaicPixel is an ON/OFF temporal-contrast event pixel for a wearable eye-tracking sensor on IHP SG13G2, built from sg13_lv transistors and cap_cmim capacitors. A logarithmic photoreceptor holds its photodiode at 0.3 V and adapts to the background light. A rectifying temporal differentiator in its feedback loop turns each change of log intensity into an ON or an OFF charge, which is integrated against a leak. When an integrator trips, the pixel raises its own ON or OFF request over a four-phase handshake and is reset for a refractory time. The pixel powers down between frames, wakes up through a hold, and carries a 3-bit test-current injector for light-free production test.

This second cut is the whole pixel at transistor level with the receiver logic that answers it, and the core (photoreceptor, differentiator and both integrators) drawn with the kit's PCells. Every figure in the results comes from the schematic, simulated in ngspice with the PDK's models, except the core's own row, which is simulated on the extracted layout. The results name the run that made them.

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

![The drawn core](doc/layout.png)

The drawn core (doc/layout.png, made by `make layout-png` from build/gds/core.gds). The capacitor array below the transistors holds C (16 units), the FB-to-PD capacitor (7 units) and both C_int (one unit each) in a common-centroid arrangement inside a ring of dummy units.

## Results

The figures below come from the schematic, in the `signoff run signoff/mosaicpixel.toml` that `bash .ci/run` made on a clean clone of this revision (8 cores). A row's figure is the worst over its `at` points at that corner. "n/m" marks a corner where at least one run gave no figure, because ngspice stopped (operating point failed or timestep too small). Every row that is not met at every corner stands in `signoff/pending`. The spice option rshunt=1e13, which the power-down operating points needed, adds about 1 pA through the inner nodes of each follower stack (design review A1), so the rest levels of the integrators are higher than the circuit alone would give.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| step_detect | at least 1 event | 0 (10 pA, -30%); 1 to 3 elsewhere | n/m | 21 | open |
| step_no_wrong_sign | at most 0 events | 0 | n/m | 23 | open |
| constant_quiet | at most 0 events | 0 | n/m | 91 (1 nA n/m) | open |
| settle_slow_cold | at most 0 events | (slow_cold only) | n/m | (slow_cold only) | open |
| loop_overshoot | at most 20% | 0.0008% | n/m | 2.2% | open |
| wakeup_time | at most 500 us | 544 us | 206 us | never ready | open |
| wakeup_quiet | at most 0 events | 1 | 0 | 25 | open |
| powerdown_current | at most 20 nA at 70 C | 2.1 nA | 0.62 nA (dark at 1.08 V n/m) | 9.5 nA (dark at 1.08 V n/m) | open |
| quiescent_current | at most 100 nA | 64.4 nA (10 nA), 54.1 nA (10 pA) | (typical only) | (typical only) | met |
| mismatch_quiet | at most 0 events, 20 samples | 18 events (6 of 19 samples fire, 1 n/m) | | | open |
| mismatch_fire_on | at least 1 event, 20 samples | 2 (fewest of 19, 1 n/m) | | | open |
| mismatch_fire_off | at least 1 event, 20 samples | 1 (fewest of 19, 1 n/m) | | | open |
| function_typical | at least 4 edges | 5 of 5 | (typical only) | (typical only) | met |
| function_corners | at least 4 edges | 5 of 5 | 5 of 5 | 0 | open |
| latency_low_light (stretch) | at most 100 us | 169 us (+30%), no event (-30%) | n/m | 17 to 187 us | stretch, missed |
| wake_step_detect (project) | at least 1 event | 1 (-30%), 3 (+30%) | n/m | 23 to 24 | open |
| wake_step_no_wrong_sign (project) | at most 0 events | 0 | n/m | 34 | open |

The self-test, threshold, model, sequencer, reset and flow rows have no bench yet and stand in `signoff/pending`.

Run time of `bash .ci/run` on a clean clone of this revision with an empty HOME (8 cores), as the sum over each bench's runs of one thread each and its longest single run:

| Bench | Runs | Thread time | Longest run |
|---|---|---|---|
| step | 18 | 83 min | 12.8 min |
| constant | 12 | 65 min | 18.9 min |
| ringing | 6 | 10 min | 4.9 min |
| wakeup | 3 | 10 min | 7.2 min |
| powerdown | 12 | 8 min | 1.6 min |
| quiescent | 2 | 1.5 min | 0.8 min |
| mismatch | 20 | 61 min | 7.1 min |
| function | 3 | 24 min | 10.6 min |
| total | 76 | 262 min | |

Most of the time goes to fast_hot, where the pixel fires continuously, and no run stays under the 60 s that the design review budgets for one transient. The planted fault took another 5.7 min, and the whole of `.ci/run` took 45 min.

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
| `make` | builds the receiver logic from source (build/receiver.vvp) and runs the function bench at typical, printing its figures |
| `make layout` | draws the core with layout/core.py under `$PYTHON_EXE` (build/gds/core.gds) |
| `make test` | builds the logic and the drawn core, runs the measurement tests (pytest), the receiver's Icarus testbench, `signoff run signoff/mosaicpixel.toml` and `signoff run signoff/core.toml`, then prints `signoff/pending` |
| `make sim BENCH=step CORNER=slow_cold` | runs one bench at one corner |
| `make layout-png` | redraws doc/layout.png from the GDS |
| `make crossings` | outside CI: each block's shortest bench at the crossings of process, supply, temperature and passives, with its table in build/crossings/results.md (recorded in doc/crossings.md) |

`signoff/mosaicpixel.toml` holds every row of the specification and the project's block rows, on the schematic. `signoff/core.toml` is the drawn core's configuration of kind analog: DRC in the kit's deck, LVS, extraction and the core's own row on the extracted netlist, with a planted layout fault.

CI runs `bash .ci/run`, which installs pytest and calls `make test`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | the pixel's blocks as hand-written SPICE subcircuits |
| benches/ | ngspice benches; benches/include holds the photodiode model, bias generators, auto-acknowledge, shot noise and the receiver link |
| rtl/ | the four-phase receiver in SystemVerilog and its d_cosim wrapper |
| tools/ | event, waveform and threshold measurement code, and the crossings runner |
| tests/ | tests of the measurement code and the receiver, test cases, planted faults |
| layout/ | the KLayout script that draws the core |
| signoff/ | the locked limits, the configurations and the pending list |
| doc/ | the design review, the design failures, the crossing runs and the picture of the drawn core |
