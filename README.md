# MosaicPixel

MosaicPixel is an ON/OFF temporal-contrast event pixel for a wearable eye-tracking sensor on IHP SG13G2, built from sg13_lv transistors and cap_cmim capacitors. A logarithmic photoreceptor holds its photodiode at 0.3 V and adapts to the background light. A rectifying temporal differentiator in its feedback loop turns each change of log intensity into an ON or an OFF charge, which is integrated against a leak. When an integrator trips, the pixel raises its own ON or OFF request over a four-phase handshake and is reset for a refractory time. The pixel powers down between frames, wakes up through a hold, and carries a 3-bit test-current injector for light-free production test.

This first cut is the whole pixel at transistor level with the receiver logic that answers it. Every figure below comes from the schematic, simulated in ngspice with the PDK's models.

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
| Photoreceptor | cells/photoreceptor.spice | supply header, feedback follower Mfb, amplifier Mn with load Mp, 150 fF from FB to PD |
| Differentiator | cells/differentiator.spice | C on FB, Mon and Moff with class-AB level shift, ON mirror, follower current limits, RUN switches |
| Integrator | cells/integrator.spice | C_int, pFET leak to VREST, reset device (used for ON and OFF) |
| Handshake | cells/handshake.spice | trip stage against VREST, request kick, open-drain request pull-downs, C_refr (used for ON and OFF) |
| Wake-up hold | cells/wake.spice | EN inverter and the hold timer that gives RUN |
| Injector | cells/injector.spice | unit sinks of weight 1, 2 and 4 behind a pFET isolation device |
| Core | cells/core.spice | photoreceptor, differentiator and both integrators |
| Pixel | cells/pixel.spice | core, both handshakes, wake-up hold, injector |
| Periphery | cells/periphery.spice | VPR replica, VREST replica with 1 pF, request-line pull-ups |

## Results

@RESULTS@

## Building and testing

The project needs the sign-off tool `signoff`, ngspice 45 with the PDK's OSDI models, Icarus Verilog, Python 3 with pytest, and the IHP SG13G2 PDK under `PDK_ROOT`. `signoff` judges every row of the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in `signoff/pending`, which lists each unmet figure and each part not built yet.

| Command | What it does |
|---|---|
| `make` | builds the receiver logic from source (build/receiver.vvp) and runs the function bench at typical, printing its figures |
| `make test` | runs the measurement tests (pytest), the receiver's Icarus testbench and `signoff run signoff/mosaicpixel.toml`, then prints `signoff/pending` |
| `make sim BENCH=step CORNER=slow_cold` | runs one bench at one corner |

CI runs `bash .ci/run`, which installs pytest and calls `make test`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | the pixel's blocks as hand-written SPICE subcircuits |
| benches/ | ngspice benches; benches/include holds the photodiode model, bias generators, auto-acknowledge, shot noise and the receiver link |
| rtl/ | the four-phase receiver in SystemVerilog and its d_cosim wrapper |
| tools/ | event and waveform measurement code |
| tests/ | tests of the measurement code and the receiver, test cases, planted faults |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the design review and the design failures |
