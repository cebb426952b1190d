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

![The drawn core](doc/layout.png)

The drawn core (doc/layout.png, made by `make layout-png` from build/gds/core.gds). The capacitor array below the transistors holds C (16 units), the FB-to-PD capacitor (7 units) and both C_int (one unit each) in a common-centroid arrangement inside a ring of dummy units.

## Results

The figures below come from one whole `signoff run signoff/mosaicpixel.toml` of this revision on 8 cores (a worktree of the commit before the pending list and the README; its planted-fault phase was stopped, because the fault was then moved to a shorter bench). Every bench that instantiates the core (every whole-pixel bench, and dcop, leak, trip and restcur) simulates the core's extracted netlist from `signoff extract`; the handshakes, the wake-up hold, the injector and the periphery are simulated from their schematics, and loopgain, floors, hold and tripoffset instantiate schematic children of the core. The core's own row comes from `signoff run signoff/core.toml`. A row's figure is the worst over its `at` points at that corner. "n/m" marks a corner where at least one run gave no figure, because ngspice stopped with 'timestep too small' at the first request-latch edge after EN, or an operating point failed. Every row that is not met at every corner stands in `signoff/pending`, with its best figure.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| step_detect | at least 1 event | 1 at 10 nA, 0 at 10 pA | n/m | 0 (-30% at 10 pA), n/m at 10 nA | open |
| step_no_wrong_sign | at most 0 events | 0 | n/m | 2 (-30% at 10 pA), n/m at 10 nA | open |
| constant_quiet | at most 0 events | 0 | 0 at 100 pA and 1 nA, n/m at 10 pA and 10 nA | 6, n/m at 1 nA and 10 nA | open |
| settle_slow_cold | at most 0 events | (slow_cold only) | n/m | (slow_cold only) | open |
| loop_overshoot | at most 20% | 24.8% | n/m | 25.9% | open |
| wakeup_time | at most 500 us | 1637 us | n/m | 2172 us | open |
| wakeup_quiet | at most 0 events | 11 | n/m | 4 | open |
| powerdown_current | at most 20 nA at 70 C | 12.3 nA (10 nA, 1.32 V) | 10.8 nA (10 nA, 1.32 V) | 19.6 nA (10 nA, 1.32 V) | met |
| quiescent_current | at most 100 nA | 63.2 nA (10 nA), 55.0 nA (10 pA) | (typical only) | (typical only) | met |
| mismatch_quiet | at most 0 events, 20 samples | 1 to 8 events in 19 samples | | | open |
| mismatch_fire_on | at least 1 event, 20 samples | 0 in 17 samples | | | open |
| mismatch_fire_off | at least 1 event, 20 samples | 1 in every sample | | | met |
| function_typical | at least 4 edges | 4 of 5 | (typical only) | (typical only) | met |
| function_corners | at least 4 edges | 4 of 5 | 3 of 5 | 4 of 5 | open |
| latency_low_light (stretch) | at most 100 us | no event at 10 pA | n/m | 1240 us (+30%), no event (-30%) | stretch, missed |
| threshold_nominal, threshold_flatness (stretch) | 15 to 25%; at most 30% | not finished in its limit | n/m | not finished in its limit | stretch, not measured |

Rows of the project at every corner (block benches and whole-pixel cases):

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| wake_step_detect, wake_step_no_wrong_sign | at least 1, at most 0 | 1 and 8, 7 wrong | 0 (+30%), n/m | 3 and 4, 3 wrong | open |
| wake_long_off_quiet, _step, _wrong | 0, at least 1, 0 | 0, 10, 1 | n/m | 0, 3, 2 | open |
| wake_dimmed_quiet, _step, _wrong | 0, at least 1, 0 | 0, 0, 11 | n/m | 0, 2, 3 | open |
| rest_current | 0.5 to 2 | n/m | n/m | -0.54 (OFF channel) | open |
| bias_floors | at most 0.1 | 0.0094 | n/m | 0.151 | open |
| zero_input_current | at most 0.13 pA | 0.29 pA | n/m | 3.55 pA | open |
| amp_headroom | at least 200 mV | 458 mV | n/m | 847 mV | open |
| off_headroom | at least 3 UT | 4.07 | n/m | 3.09 | open |
| pd_level | at most 50 mV | 3.4 mV | n/m | 6.0 mV | open |
| loop_phase_margin | at least 60 degrees | 70.8 | n/m (OFF 36 to 42) | 93.3 | open |
| leak_current | 0.8 to 1.6 pA | 1.29 | 1.54 | 0.97 | met |
| leak_floor | at most 0.1 | 0.0040 | 0.0020 | 0.040 | met |
| integrator_sources | at most 0.13 pA | 0.17 pA | 0.23 pA | 3.21 pA | open |
| trip_level, trip_offset | 40 to 65 mV; sigma at most 6 mV | 51.8 mV, sigma 4.9 mV (tripoffset, 20 samples) | 43.4 mV | 60.2 mV | met |
| request_swing, vrest_level, vrest_kick | at least 0.9; at least 120 mV; at most 5 mV | 1.00, 315 mV, 3.74 mV | 1.00, 417 mV, 2.79 mV | 1.00, 199 mV, 4.97 mV | met |
| request_line_rest | at least 0.9 | 1.00 | 1.00 | 0.997 | met |
| hold_release, hold_minimum | 5 to 20 pA; 40 to 150 us | 9.8 pA, 103 us | 9.1 pA, 79 us | 12.4 pA, 66 us | met |
| injector_code0_leak, _en_low_leak, _code_error | at most 0.5 pA, 0.5 pA, 10% | 0.10 pA, 0.05 pA, 0.7% | 0.04 pA, 0.02 pA, 0.06% | 0.39 pA, 0.09 pA, 3.4% | met |
| injector_code_edge | at most 0.1 fC | 1.40 fC | 1.15 fC | 1.91 fC | open |
| core_int_rise (signoff/core.toml, extracted) | 5% windows | 29.7 mV | 46.0 mV | 69.2 mV | met |

In the previous revision's run, with the core's schematic and without wire estimates, step_detect was met at typical for three of four steps, loop_overshoot was 15.8%, every measured mismatch sample stayed quiet under constant light and fired on both steps, and function gave 5 of 5 edges. The extracted core puts 19.8 fF of wiring on INT_ON beside its 22.3 fF capacitor and 50.7 fF on FB, so INT rises about 45% less for the same charge and FB settles for 1.5 to 2.2 ms after the hold. The design failures describe it.

The self-test, model, sequencer, reset and flow rows have no bench yet and stand in `signoff/pending`. `signoff run signoff/core.toml` ends SIGNOFF PASS in its own run: zero DRC errors in the kit's deck, an LVS match of 119 devices and 18 ports, 360 fF of extracted wiring, the core row at every corner, and the planted layout fault caught.

Run time of the whole `signoff run signoff/mosaicpixel.toml` above on 8 cores, as the sum over each bench's runs of their wall time (eight runs at once, so each figure includes the load of the others) and its longest single run. The specification check took 73 minutes there. The clean-clone run of `bash .ci/run` on the commit with this pending list (empty HOME) passed in 77 minutes of wall time and 526 minutes of CPU time on 8 cores: the specification check 4470 s (SIGNOFF OPEN, 17 of 53 items passed, every failure pending), the planted fault 42 s, and `signoff/core.toml` SIGNOFF PASS. Its run times per bench were within 10% of the table below (mismatch 161 min, step 72, function 67 with a longest run of 25.5 min, constant 55, wakecase 41, ringing 33, trip 25, wakeup 24).

| Bench | Runs | Thread time | Longest run |
|---|---|---|---|
| mismatch | 20 | 171 min | 11.7 min |
| step | 18 | 65 min | 6.8 min |
| function | 3 | 64 min | 25.1 min |
| constant | 12 | 51 min | 7.3 min |
| wakecase | 6 | 40 min | 14.0 min |
| ringing | 6 | 32 min | 6.6 min |
| wakeup | 3 | 25 min | 13.8 min |
| trip (on the core) | 3 | 24 min | 9.6 min |
| powerdown | 12 | 17 min | 1.8 min |
| threshold | 3 | stopped at its limit at typical and fast_hot | |
| quiescent | 2 | 9 min | 6.4 min |
| tripoffset (20 mismatch samples) | 20 | 6 min | 0.3 min |
| floors, loopgain, dcop, leak | 12 | 18 min | 4.2 min |
| restcur, reqline, hold, injleak | 18 | 8 min | 0.9 min |
| total (threshold aside) | 138 | about 530 min | |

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
| `make` | builds the receiver logic from source (build/receiver.vvp) and runs the function bench at typical, printing its figures |
| `make layout` | draws the core with layout/core.py under `$PYTHON_EXE` (build/gds/core.gds) |
| `make test` | builds the logic and the drawn core, runs the measurement tests (pytest), the receiver's Icarus testbench, `signoff run signoff/mosaicpixel.toml` and `signoff run signoff/core.toml`, then prints `signoff/pending` |
| `make sim BENCH=step CORNER=slow_cold` | runs one bench at one corner |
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
| tools/ | event, waveform and threshold measurement code, and the crossings runner |
| tests/ | tests of the measurement code and the receiver, test cases, planted faults |
| layout/ | the KLayout script that draws the core |
| signoff/ | the locked limits, the configurations and the pending list |
| doc/ | the design review, the design failures, the crossing runs and the picture of the drawn core |
