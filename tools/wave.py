#!/usr/bin/env python3
"""Waveform figures of the pixel benches, read from ngspice wrdata tables."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from events import InputError as MeasureError, read_wrdata  # noqa: E402


def overshoot(times, values, t0):
    after = [v for t, v in zip(times, values) if t >= t0]
    if len(after) < 10:
        raise MeasureError(f"fewer than 10 points after t0 = {t0:g} s")
    tail = after[-max(1, len(after) // 20):]
    final = sum(tail) / len(tail)
    deviation = [v - final for v in after]
    largest = max(abs(d) for d in deviation)
    if largest < 1e-6:
        raise MeasureError("the node did not move after the step")

    # the first excursion is the first clear departure, which need not be the largest one
    start = next(i for i, d in enumerate(deviation) if abs(d) >= 0.1 * largest)
    sign = 1 if deviation[start] > 0 else -1
    back = next((i for i in range(start, len(deviation)) if sign * deviation[i] <= 0), len(deviation))
    first = max(sign * d for d in deviation[start:back])
    swing = max((-sign * d for d in deviation[back:]), default=0.0)
    return 100.0 * max(swing, 0.0) / first


def crossings_up(times, values, level):
    return [t for (t_a, a), (t, b) in zip(zip(times, values), zip(times[1:], values[1:])) if a < level <= b]


def last_outside(times, values, start, inside):
    """Last time at or after start where inside(value) fails, else start."""
    last = start
    for t, v in zip(times, values):
        if t >= start and not inside(v):
            last = t
    return last


def ready(table, enable, fb, run, resets, rest, tolerance, vdd):
    times = table.time
    rises = crossings_up(times, table.column(enable), vdd / 2)
    if not rises:
        raise MeasureError(f"{enable} never rises through {vdd / 2:g} V")
    t_enable = rises[-1]
    feedback = table.column(fb)
    final = feedback[-1]
    settle = last_outside(times, feedback, t_enable, lambda v: abs(v - final) <= tolerance)
    running = last_outside(times, table.column(run), t_enable, lambda v: v > vdd / 2)
    rest_level = table.column(rest)
    released = t_enable
    for name in resets:
        node = table.column(name)
        for t, v, r in zip(times, node, rest_level):
            if t >= t_enable and v >= r:
                released = max(released, t)
    end = times[-1]
    parts = {"fb_settle_us": settle, "run_us": running, "reset_us": released}
    return t_enable, end, {name: (t - t_enable) * 1e6 for name, t in parts.items()}


def falling_through(times, values, level, after):
    for (t_a, a), (t, b) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t >= after and a > level >= b:
            return t_a if a == b else t_a + (a - level) * (t - t_a) / (a - b)
    return None


def margin(table, integrator, rest, request, quiet, after, vdd):
    """Rise of an integrator above VREST in a quiet window, and its level at the next request.

    The level of INT above VREST when the request falls through half the supply, after the
    step at `after`, stands for this sample's trip. Returns (peak rise, trip or None) in mV.
    """
    times = table.time
    start, stop = quiet
    if not (times[0] <= start < stop <= times[-1]):
        raise MeasureError(f"quiet window {start:g} to {stop:g} s lies outside the data")
    rise = [v - r for v, r in zip(table.column(integrator), table.column(rest))]
    window = [d for t, d in zip(times, rise) if start <= t <= stop]
    if not window:
        raise MeasureError("no points in the quiet window")
    t_request = falling_through(times, table.column(request), vdd / 2, after)
    if t_request is None:
        return 1e3 * max(window), None
    index = max(i for i, t in enumerate(times) if t <= t_request)
    return 1e3 * max(window), 1e3 * rise[index]


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("no supply given: pass --vdd or set SIGNOFF_VDD") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wave")
    commands = parser.add_subparsers(dest="command", required=True)

    shoot = commands.add_parser("overshoot")
    shoot.add_argument("--file", required=True)
    shoot.add_argument("--column", required=True)
    shoot.add_argument("--t0", type=float, required=True)

    wake = commands.add_parser("ready")
    wake.add_argument("--file", required=True)
    wake.add_argument("--enable", required=True)
    wake.add_argument("--fb", required=True)
    wake.add_argument("--run", required=True)
    wake.add_argument("--resets", required=True, help="comma-separated reset nodes")
    wake.add_argument("--rest", required=True)
    wake.add_argument("--tolerance", type=float, default=2e-3)
    wake.add_argument("--vdd", type=float)

    spare = commands.add_parser("margin")
    spare.add_argument("--file", required=True)
    spare.add_argument("--rest", required=True)
    spare.add_argument("--quiet", required=True, help="start,stop of the constant-light window in s")
    spare.add_argument("--channel", action="append", required=True,
                       help="NAME,INT,REQUEST,STEP: figure name, integrator and request columns, step time")
    spare.add_argument("--vdd", type=float)

    args = parser.parse_args(argv)
    try:
        table = read_wrdata(args.file)
        if args.command == "overshoot":
            times = table.time
            if not times[0] <= args.t0 < times[-1]:
                raise MeasureError(f"t0 = {args.t0:g} s lies outside the data")
            print(f"overshoot_pct = {overshoot(times, table.column(args.column), args.t0):.4g}")
        elif args.command == "margin":
            vdd = args.vdd if args.vdd is not None else supply()
            try:
                quiet = tuple(float(field) for field in args.quiet.split(","))
            except ValueError:
                raise MeasureError(f"--quiet is not two times: {args.quiet!r}") from None
            if len(quiet) != 2:
                raise MeasureError(f"--quiet is not two times: {args.quiet!r}")
            smallest = None
            for channel in args.channel:
                fields = channel.split(",")
                if len(fields) != 4:
                    raise MeasureError(f"--channel needs NAME,INT,REQUEST,STEP: {channel!r}")
                name, integrator, request, step = fields
                try:
                    after = float(step)
                except ValueError:
                    raise MeasureError(f"step time is not a number: {step!r}") from None
                peak, trip = margin(table, integrator, args.rest, request, quiet, after, vdd)
                print(f"quiet_rise_{name}_mv = {peak:.4g}")
                if trip is None:
                    print(f"margin_{name}_mv: no {name} request after the step, so no trip level")
                    continue
                print(f"trip_{name}_mv = {trip:.4g}")
                print(f"margin_{name}_mv = {trip - peak:.4g}")
                smallest = trip - peak if smallest is None else min(smallest, trip - peak)
            if smallest is not None:
                print(f"margin_mv = {smallest:.4g}")
        else:
            vdd = args.vdd if args.vdd is not None else supply()
            t_enable, end, parts = ready(table, args.enable, args.fb, args.run, args.resets.split(","),
                                         args.rest, args.tolerance, vdd)
            for name, value in parts.items():
                print(f"{name} = {value:.4g}")
            worst = max(parts.values())
            if worst >= (end - t_enable) * 1e6 * 0.999:
                print("not ready before the end of the run; ready_us is the run length after enable")
            print(f"ready_us = {worst:.4g}")
    except MeasureError as error:
        print(f"wave: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
