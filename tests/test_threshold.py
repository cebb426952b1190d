import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "threshold.py"
VDD = 1.2

sys.path.insert(0, str(SCRIPT.parent))
specification = importlib.util.spec_from_file_location("threshold", SCRIPT)
threshold = importlib.util.module_from_spec(specification)
specification.loader.exec_module(threshold)


def staircase(light=1e-10):
    return threshold.Staircase(light, threshold.period_for(light), threshold.LEVELS)


def fire(stairs, on_from=None, off_from=None, extra_on=(), extra_off=()):
    """Events 100 us after each probe at or above the given level index."""
    on_events = [stairs.up_time(index) + 1e-4 for index in range(len(stairs.levels))
                 if on_from is not None and index >= on_from]
    off_events = [stairs.down_time(index) + 1e-4 for index in range(len(stairs.levels))
                  if off_from is not None and index >= off_from]
    return sorted(on_events + list(extra_on)), sorted(off_events + list(extra_off))


def figures(output):
    values = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values.setdefault(name, []).append(float(value))
    return values


def test_staircase_levels_and_times():
    stairs = staircase()
    points = stairs.pwl()
    assert points[0] == (0.0, 1e-10)
    assert max(value for _, value in points) == pytest.approx(1.5e-10)
    assert min(value for _, value in points) == pytest.approx(1e-10)
    assert stairs.down_time(0) - stairs.up_time(0) == pytest.approx(stairs.period)
    assert stairs.down_contrast(3) == pytest.approx(0.2 / 1.2)
    assert stairs.stop == pytest.approx(stairs.up_time(len(stairs.levels)))


def test_period_grows_at_low_light():
    assert threshold.period_for(1e-11) > 2 * threshold.period_for(1e-10)
    assert threshold.period_for(1e-8) == threshold.period_for(1e-9)


def test_threshold_is_midpoint_below_first_steady_firing():
    stairs = staircase()
    on_events, off_events = fire(stairs, on_from=3, off_from=5)
    result = threshold.analyse(stairs, on_events, off_events)
    assert result.on_pct == pytest.approx(18.0)
    down = [100 * stairs.down_contrast(index) for index in (4, 5)]
    assert result.off_pct == pytest.approx(sum(down) / 2)
    assert result.wrong_events == 0


def test_lone_event_below_threshold_is_ignored():
    stairs = staircase()
    noise = stairs.up_time(1) + 2e-4
    on_events, off_events = fire(stairs, on_from=4, off_from=4, extra_on=[noise])
    result = threshold.analyse(stairs, on_events, off_events)
    assert result.on_pct == pytest.approx(22.0)
    assert result.on_fired[1] is True


def test_wrong_sign_and_wake_events_are_counted():
    stairs = staircase()
    wrong_on = stairs.down_time(2) + 3e-4
    wrong_off = stairs.up_time(6) + 3e-4
    wake = stairs.up_time(0) / 2
    on_events, off_events = fire(stairs, on_from=3, off_from=3, extra_on=[wrong_on, wake],
                                 extra_off=[wrong_off])
    result = threshold.analyse(stairs, on_events, off_events)
    assert result.wrong_events == 3


def test_no_event_gives_no_threshold(capsys):
    stairs = staircase()
    result = threshold.analyse(stairs, [], [])
    assert result.on_pct is None and result.off_pct is None
    threshold.report({1e-10: result}, {1e-10: stairs})
    output = capsys.readouterr().out
    assert "nominal_pct" not in figures(output)
    assert "no on threshold at 100 pA" in output


def test_first_probe_firing_gives_half_the_first_level():
    stairs = staircase()
    result = threshold.analyse(stairs, *fire(stairs, on_from=0, off_from=0))
    assert result.on_pct == pytest.approx(4.0)


def test_spread_against_the_nominal_light_in_both_orders(capsys):
    lights = (1e-11, 1e-10, 1e-8)
    stairs = {light: staircase(light) for light in lights}
    # on: 10 pA low, 10 nA high; off: the other way round
    plan = {1e-11: (2, 5), 1e-10: (3, 4), 1e-8: (5, 3)}
    results = {light: threshold.analyse(stairs[light], *fire(stairs[light], *plan[light]))
               for light in lights}
    threshold.report(results, stairs)
    values = figures(capsys.readouterr().out)
    assert values["on_threshold_pct_100p"] == [pytest.approx(18.0)]
    assert values["on_threshold_pct_10p"] == [pytest.approx(14.0)]
    assert values["on_threshold_pct_10n"] == [pytest.approx(26.0)]
    assert len(values["nominal_pct"]) == 2
    spreads = values["spread_pct"]
    assert len(spreads) == 4
    assert spreads[0] == pytest.approx(100 * (1 - 14 / 18))
    assert spreads[1] == pytest.approx(100 * (26 / 18 - 1))


def test_garbled_events_file_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("time v(req_on_n) v(req_off_n)\n0 1.2 1.2\n1e-6 1.2\n")
    with pytest.raises(threshold.InputError):
        threshold.events_from_file(path, VDD)


def test_missing_events_file_fails(tmp_path):
    with pytest.raises(threshold.InputError):
        threshold.events_from_file(tmp_path / "none.txt", VDD)


def test_events_file_round_trip(tmp_path):
    path = tmp_path / "events.txt"
    rows = ["time v(req_on_n) v(req_off_n)"]
    for step in range(200):
        t = step * 1e-6
        on = 0.0 if 50 <= step < 60 else VDD
        off = 0.0 if 120 <= step < 125 else VDD
        rows.append(f"{t:.9g} {on:g} {off:g}")
    path.write_text("\n".join(rows) + "\n")
    on_events, off_events = threshold.events_from_file(path, VDD)
    assert on_events == [pytest.approx(50e-6, abs=1e-6)]
    assert off_events == [pytest.approx(120e-6, abs=1e-6)]


def test_outside_signoff_the_bench_refuses(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert threshold.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_bad_lights_are_refused(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert threshold.main(["--lights", "1e-10,-1"]) == 1
    assert "positive" in capsys.readouterr().err
