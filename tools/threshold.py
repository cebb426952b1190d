#!/usr/bin/env python3
"""Contrast threshold of the whole pixel by a staircase of light steps, one run per light."""

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from events import InputError, edges, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (0.08, 0.12, 0.16, 0.20, 0.24, 0.28, 0.34, 0.40, 0.50)
NOMINAL_LIGHT = 1e-10
EDGE = 1e-6
START = 11e-3


@dataclass
class Staircase:
    light: float
    period: float
    levels: tuple[float, ...]

    def up_time(self, index: int) -> float:
        return START + 2 * index * self.period

    def down_time(self, index: int) -> float:
        return self.up_time(index) + self.period

    @property
    def stop(self) -> float:
        return START + 2 * len(self.levels) * self.period

    def pwl(self) -> list[tuple[float, float]]:
        points = [(0.0, self.light)]
        for index, level in enumerate(self.levels):
            up, down = self.up_time(index), self.down_time(index)
            high = self.light * (1 + level)
            points += [(up, self.light), (up + EDGE, high), (down, high), (down + EDGE, self.light)]
        return points

    def down_contrast(self, index: int) -> float:
        """Size of the return step as a fraction of the light it starts from."""
        level = self.levels[index]
        return level / (1 + level)


def period_for(light: float) -> float:
    # FB follows the light through tau = C_T*UT/I, about 0.5 ms at 10 pA, and a charge left
    # below the trip bleeds off through the leak at about 30 mV/ms, so each probe waits for both.
    return max(1.5e-3, 6 * 5.2e-15 / light)


def _light_name(light: float) -> str:
    for scale, unit in ((1e-9, "n"), (1e-12, "p")):
        value = light / scale
        if value >= 1 and abs(value - round(value)) < 1e-6:
            return f"{round(value)}{unit}"
    raise InputError(f"light {light:g} A is not a whole number of pA or nA")


def write_deck(path: Path, staircase: Staircase, header: str, netlist: str, events: Path) -> None:
    pwl = " ".join(f"{t:.9g} {i:.6g}" for t, i in staircase.pwl())
    text = f"""threshold staircase at {staircase.light:g} A
.include {header}
.include {netlist}
.include {ROOT}/benches/include/rig.spice
.include {ROOT}/benches/include/autoack.spice
xack vddb 0 req_row_n req_on_n req_off_n ack_row ack_on ack_off autoack

vlight light 0 pwl({pwl})
ven en_src 0 pwl(0 0 {{ten}} 0 {{ten+10n}} {{vdd}})
vt0 test0_src 0 0
vt1 test1_src 0 0
vt2 test2_src 0 0

.tran 20u {staircase.stop:.9g} uic
.control
set num_threads=1
save v(req_on_n) v(req_off_n)
run
set wr_singlescale
set wr_vecnames
wrdata {events} v(req_on_n) v(req_off_n)
.endc
.end
"""
    path.write_text(text, encoding="ascii")


@dataclass
class Result:
    on_pct: float | None
    off_pct: float | None
    wrong_events: int
    on_fired: list[bool]
    off_fired: list[bool]


def _threshold(levels: list[float], fired: list[bool]) -> float | None:
    """Midpoint between the largest probe that stayed quiet and the smallest that fired.

    The smallest probe that fired counts only when every larger probe fired too, so a
    single noise event below the threshold does not set it.
    """
    for index in range(len(fired)):
        if all(fired[index:]):
            if index == 0:
                return levels[0] / 2
            return (levels[index - 1] + levels[index]) / 2
    return None


def analyse(staircase: Staircase, on_events: list[float], off_events: list[float]) -> Result:
    on_fired, off_fired, wrong = [], [], 0
    for index in range(len(staircase.levels)):
        up, down = staircase.up_time(index), staircase.down_time(index)
        end = down + staircase.period
        on_fired.append(any(up <= t < down for t in on_events))
        off_fired.append(any(down <= t < end for t in off_events))
        wrong += sum(1 for t in off_events if up <= t < down)
        wrong += sum(1 for t in on_events if down <= t < end)
    wrong += sum(1 for t in on_events + off_events if t < staircase.up_time(0))

    up_levels = [100 * level for level in staircase.levels]
    down_levels = [100 * staircase.down_contrast(index) for index in range(len(staircase.levels))]
    return Result(
        _threshold(up_levels, on_fired),
        _threshold(down_levels, off_fired),
        wrong,
        on_fired,
        off_fired,
    )


def events_from_file(path: Path, vdd: float) -> tuple[list[float], list[float]]:
    waveforms = read_wrdata(str(path))
    on_events, _ = edges(waveforms.time, waveforms.column("req_on_n"), vdd)
    off_events, _ = edges(waveforms.time, waveforms.column("req_off_n"), vdd)
    return on_events, off_events


def _figure(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}")


def report(results: dict[float, Result], staircases: dict[float, Staircase]) -> None:
    for light, result in results.items():
        name = _light_name(light)
        marks = " ".join(
            f"{100 * level:g}%:{'on' if on else '-'}/{'off' if off else '-'}"
            for level, on, off in zip(staircases[light].levels, result.on_fired, result.off_fired)
        )
        print(f"staircase {name}: {marks}")
        for sign, value in (("on", result.on_pct), ("off", result.off_pct)):
            if value is None:
                print(f"{sign}_threshold_pct_{name}: no threshold, the largest probes did not all fire")
            else:
                _figure(f"{sign}_threshold_pct_{name}", value)
        _figure(f"wrong_events_{name}", result.wrong_events)

    nominal = results.get(NOMINAL_LIGHT)
    if nominal is None:
        return
    for sign in ("on", "off"):
        reference = getattr(nominal, f"{sign}_pct")
        if reference is None:
            print(f"nominal_pct: no {sign} threshold at 100 pA")
            continue
        _figure("nominal_pct", reference)
        for light, result in results.items():
            if light == NOMINAL_LIGHT:
                continue
            value = getattr(result, f"{sign}_pct")
            if value is None:
                print(f"spread_pct: no {sign} threshold at {_light_name(light)}")
                continue
            _figure("spread_pct", 100 * abs(value / reference - 1))


def _environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise InputError(f"{name} is not set: run this as a signoff command bench")
    return value


def run_bench(arguments) -> int:
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    folder = Path(_environment("SIGNOFF_DIR"))
    try:
        vdd = float(_environment("SIGNOFF_VDD"))
    except ValueError:
        raise InputError("SIGNOFF_VDD is not a number") from None

    lights = _parse_lights(arguments.lights)
    staircases = {light: Staircase(light, period_for(light), LEVELS) for light in lights}
    results = {}
    for light, staircase in staircases.items():
        name = _light_name(light)
        deck = folder / f"threshold_{name}.sp"
        events = folder / f"events_{name}.txt"
        log = folder / f"threshold_{name}.log"
        write_deck(deck, staircase, header, netlist, events)
        with open(log, "w", encoding="ascii") as handle:
            status = subprocess.run(
                ["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
            ).returncode
        text = log.read_text(encoding="ascii", errors="replace")
        if status != 0 or "simulation interrupted" in text or "Timestep too small" in text:
            raise InputError(f"ngspice failed at {name} (exit {status}), see {log}")
        on_events, off_events = events_from_file(events, vdd)
        results[light] = analyse(staircase, on_events, off_events)
    report(results, staircases)
    return 0


def _parse_lights(text: str) -> list[float]:
    try:
        lights = [float(field) for field in text.split(",") if field.strip()]
    except ValueError:
        raise InputError(f"--lights is not a comma-separated list of currents: {text!r}") from None
    if not lights or any(not (math.isfinite(light) and light > 0) for light in lights):
        raise InputError("--lights needs positive currents")
    return lights


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lights", default="1e-11,1e-10,1e-8", help="photocurrents in A")
    arguments = parser.parse_args(argv)
    try:
        return run_bench(arguments)
    except InputError as error:
        print(f"threshold.py: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
