#!/usr/bin/env python3
"""Count pixel events and handshakes in an ngspice wrdata file."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7


class InputError(Exception):
    pass


@dataclass
class Waveforms:
    path: str
    names: list[str]
    time: list[float]
    rows: list[list[float]]

    def column(self, name: str) -> list[float]:
        wanted = {name.lower(), f"v({name.lower()})"}
        for index, header in enumerate(self.names):
            if header in wanted:
                return [row[index] for row in self.rows]
        raise InputError(
            f"{self.path}: no column {name} or v({name}) (columns: {' '.join(self.names)})"
        )

    def check_interval(self, start: float, stop: float, what: str) -> None:
        if not start < stop:
            raise InputError(f"{what}: empty interval from {start:g} to {stop:g} s")
        if start < self.time[0] or stop > self.time[-1]:
            raise InputError(
                f"{what}: {start:g} to {stop:g} s lies outside the data "
                f"({self.time[0]:g} to {self.time[-1]:g} s)"
            )


def read_wrdata(path: str) -> Waveforms:
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise InputError(f"{path}: empty file")

    # header
    header_number, names = numbered[0]
    names = [name.lower() for name in names]
    if names[0] != "time":
        raise InputError(
            f"{path}:{header_number}: expected a header line starting with 'time' "
            "(write with wr_singlescale and wr_vecnames set)"
        )
    if len(set(names)) != len(names):
        raise InputError(f"{path}:{header_number}: repeated column names")

    # rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise InputError(
                f"{path}:{number}: garbled line, {len(fields)} fields where the header has {len(names)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: garbled line, not all fields are numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{path}:{number}: garbled line, value is not finite")
        if rows and row[0] < rows[-1][0]:
            raise InputError(f"{path}:{number}: time goes backwards ({row[0]:g} after {rows[-1][0]:g})")
        rows.append(row)
    if not rows:
        raise InputError(f"{path}: no data rows")

    return Waveforms(path, names, [row[0] for row in rows], rows)


def _crossing(time: list[float], values: list[float], index: int, level: float) -> float:
    before, after = values[index - 1], values[index]
    if after == before:
        return time[index]
    return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)


def edges(time: list[float], values: list[float], vdd: float) -> tuple[list[float], list[float]]:
    """Falling and rising edge times, with hysteresis between 0.3 and 0.7 of vdd.

    A falling edge is the time the line goes below the low level after having
    been above the high level, and a rising edge the reverse.
    """
    low, high = LOW_FRACTION * vdd, HIGH_FRACTION * vdd
    falling, rising = [], []
    level = None
    for index, value in enumerate(values):
        if value > high:
            if level == "low":
                rising.append(_crossing(time, values, index, high))
            level = "high"
        elif value < low:
            if level == "high":
                falling.append(_crossing(time, values, index, low))
            level = "low"
    return falling, rising


def handshakes(
    time: list[float], request: list[float], acknowledge: list[float], vdd: float
) -> list[tuple[float, float]]:
    """Completed four-phase handshakes on an active-low request, as (start, end) times.

    The phases are request falls, acknowledge rises, request rises and
    acknowledge falls. A request that falls again restarts the sequence, and a
    request withdrawn before its acknowledge is dropped.
    """
    request_fall, request_rise = edges(time, request, vdd)
    acknowledge_fall, acknowledge_rise = edges(time, acknowledge, vdd)

    # Phase numbers break ties, so simultaneous edges are taken in handshake order.
    phases = sorted(
        [(t, 0) for t in request_fall]
        + [(t, 1) for t in acknowledge_rise]
        + [(t, 2) for t in request_rise]
        + [(t, 3) for t in acknowledge_fall]
    )

    completed = []
    step, start = 0, 0.0
    for t, phase in phases:
        if phase == 0:
            step, start = 1, t
        elif phase == step:
            step += 1
            if step == 4:
                completed.append((start, t))
                step = 0
        elif phase == 2:
            step = 0
    return completed


def _count_between(times: list[float], start: float, stop: float) -> int:
    return sum(1 for t in times if start <= t <= stop)


def _print_figure(name: str, value) -> None:
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.6g}")


def _vdd(arguments) -> float:
    if arguments.vdd is not None:
        vdd = arguments.vdd
    else:
        text = os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise InputError("no supply voltage: give --vdd or set SIGNOFF_VDD")
        try:
            vdd = float(text)
        except ValueError:
            raise InputError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise InputError(f"supply voltage must be positive, not {vdd:g}")
    return vdd


def _request_edges(waveforms: Waveforms, arguments, vdd: float) -> tuple[list[float], list[float]]:
    on_events, _ = edges(waveforms.time, waveforms.column(arguments.req_on), vdd)
    off_events, _ = edges(waveforms.time, waveforms.column(arguments.req_off), vdd)
    return on_events, off_events


def run_step(arguments) -> None:
    vdd = _vdd(arguments)
    waveforms = read_wrdata(arguments.file)
    if arguments.contrast == 0:
        raise InputError("--contrast must be non-zero, its sign selects ON or OFF")
    if not arguments.window > 0:
        raise InputError("--window must be positive")
    waveforms.check_interval(arguments.t0, arguments.t0 + arguments.window, "step window")

    on_events, off_events = _request_edges(waveforms, arguments, vdd)
    right, wrong = (on_events, off_events) if arguments.contrast > 0 else (off_events, on_events)
    stop = arguments.t0 + arguments.window
    in_window = [t for t in right if arguments.t0 <= t <= stop]

    _print_figure("right_events", len(in_window))
    _print_figure("wrong_events", _count_between(wrong, arguments.t0, waveforms.time[-1]))
    if in_window:
        _print_figure("latency_us", (min(in_window) - arguments.t0) * 1e6)
    else:
        print("latency_us: no event of the right sign in the window")


def run_count(arguments) -> None:
    vdd = _vdd(arguments)
    waveforms = read_wrdata(arguments.file)
    stop = waveforms.time[-1] if arguments.to is None else arguments.to
    waveforms.check_interval(arguments.start, stop, "count interval")

    on_events, off_events = _request_edges(waveforms, arguments, vdd)
    on_count = _count_between(on_events, arguments.start, stop)
    off_count = _count_between(off_events, arguments.start, stop)
    _print_figure("events" + arguments.suffix, on_count + off_count)
    _print_figure("on_events" + arguments.suffix, on_count)
    _print_figure("off_events" + arguments.suffix, off_count)


def _parse_edges(text: str) -> list[float]:
    try:
        values = [float(field) for field in text.split(",") if field.strip()]
    except ValueError:
        raise InputError(f"--edges is not a comma-separated list of times: {text!r}") from None
    if not values:
        raise InputError("--edges is empty")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise InputError("--edges must be strictly increasing")
    return values


def run_function(arguments) -> None:
    vdd = _vdd(arguments)
    waveforms = read_wrdata(arguments.file)
    light_edges = _parse_edges(arguments.edges)
    end = waveforms.time[-1]
    waveforms.check_interval(light_edges[0], end, "light edges")
    if light_edges[-1] >= end:
        raise InputError(f"light edge at {light_edges[-1]:g} s is not before the end of the data ({end:g} s)")

    time = waveforms.time
    on_request, off_request = waveforms.column(arguments.req_on), waveforms.column(arguments.req_off)
    on_done = handshakes(time, on_request, waveforms.column(arguments.ack_on), vdd)
    off_done = handshakes(time, off_request, waveforms.column(arguments.ack_off), vdd)
    on_events, _ = edges(time, on_request, vdd)
    off_events, _ = edges(time, off_request, vdd)

    # The last interval runs to the end of the data, inclusive.
    good = 0
    for index, start in enumerate(light_edges):
        upward = index % 2 == 0
        stop = light_edges[index + 1] if index + 1 < len(light_edges) else math.inf
        right_done = on_done if upward else off_done
        wrong_events = off_events if upward else on_events
        answered = any(start <= first and last < stop for first, last in right_done)
        disturbed = any(start <= t < stop for t in wrong_events)
        if answered and not disturbed:
            good += 1

    _print_figure("good_edges", good)
    _print_figure("on_handshakes", len(on_done))
    _print_figure("off_handshakes", len(off_done))


def build_parser() -> argparse.ArgumentParser:
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--file", required=True, help="wrdata file (wr_singlescale, wr_vecnames)")
    common.add_argument("--vdd", type=float, help="supply in volts (default: SIGNOFF_VDD)")
    common.add_argument("--req-on", default="req_on_n", help="ON request column")
    common.add_argument("--req-off", default="req_off_n", help="OFF request column")
    common.add_argument("--ack-on", default="ack_on", help="ON acknowledge column")
    common.add_argument("--ack-off", default="ack_off", help="OFF acknowledge column")

    parser = argparse.ArgumentParser(
        description="Pixel events (falling edges of the column requests) and handshakes."
    )
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("step", parents=[common], help="events after a light step")
    step.add_argument("--t0", type=float, required=True, help="step time in seconds")
    step.add_argument("--window", type=float, required=True, help="window for right events in seconds")
    step.add_argument("--contrast", type=float, required=True, help="step contrast, positive for ON")
    step.set_defaults(run=run_step)

    count = commands.add_parser("count", parents=[common], help="events in an interval")
    count.add_argument("--from", dest="start", type=float, required=True, help="start in seconds")
    count.add_argument("--to", type=float, help="end in seconds (default: end of data)")
    count.add_argument("--suffix", default="", help="appended to each figure name, for several intervals")
    count.set_defaults(run=run_count)

    function = commands.add_parser("function", parents=[common], help="light edges answered by handshakes")
    function.add_argument("--edges", required=True, help="light edge times in seconds, first one up")
    function.set_defaults(run=run_function)
    return parser


def main(argv: list[str] | None = None) -> int:
    arguments = build_parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except InputError as error:
        print(f"events.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
