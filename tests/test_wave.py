import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wave  # noqa: E402
from events import InputError as MeasureError, read_wrdata as read_table  # noqa: E402

CASES = Path(__file__).parent / "cases"


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    return path


def damped(first, back, sign):
    """A step response that dips by first, then swings back past the final value by back."""
    times = [i * 1e-6 for i in range(1000)]
    values = []
    for t in times:
        if t < 100e-6:
            v = 0.3
        elif t < 200e-6:
            v = 0.3 - sign * first * (t - 100e-6) / 100e-6
        elif t < 300e-6:
            v = 0.3 - sign * first + sign * (first + back) * (t - 200e-6) / 100e-6
        elif t < 400e-6:
            v = 0.3 + sign * back - sign * back * (t - 300e-6) / 100e-6
        else:
            v = 0.3
        values.append(v)
    return times, values


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_known_ratio(sign):
    times, values = damped(10e-3, 3e-3, sign)
    assert wave.overshoot(times, values, 50e-6) == pytest.approx(30.0, rel=1e-3)


def test_overshoot_without_swing_back_is_zero():
    times, values = damped(10e-3, 0.0, 1)
    assert wave.overshoot(times, values, 50e-6) == pytest.approx(0.0, abs=1e-9)


def test_overshoot_larger_second_swing_is_over_100():
    times, values = damped(4e-3, 6e-3, 1)
    assert wave.overshoot(times, values, 50e-6) == pytest.approx(150.0, rel=1e-3)


def test_overshoot_flat_node_fails():
    times = [i * 1e-6 for i in range(100)]
    with pytest.raises(MeasureError):
        wave.overshoot(times, [0.3] * 100, 10e-6)


def wake_table(tmp_path, fb_settle, run_rise, reset_fall):
    rows = []
    for i in range(3001):
        t = i * 1e-6
        en = 1.2 if t >= 1e-3 else 0.0
        fb = 0.5 if t >= 1e-3 + fb_settle else 0.5 + 0.02 * math.cos(t * 1e5)
        run = 1.2 if t >= 1e-3 + run_rise else 0.0
        reset_on = 0.1 if t >= 1e-3 + reset_fall else 1.2
        rows.append((t, en, fb, run, reset_on, 0.1, 0.2))
    return write(tmp_path / "ready.txt", ["time", "v(en)", "v(fb)", "v(run)", "v(rst_on)", "v(rst_off)", "v(vrest)"], rows)


@pytest.mark.parametrize("fb, run, reset, expected", [
    (300e-6, 150e-6, 200e-6, 300),
    (100e-6, 150e-6, 400e-6, 400),
    (100e-6, 450e-6, 200e-6, 450),
])
def test_ready_takes_the_latest_condition(tmp_path, fb, run, reset, expected):
    table = read_table(wake_table(tmp_path, fb, run, reset))
    _, _, parts = wave.ready(table, "v(en)", "v(fb)", "v(run)", ["v(rst_on)", "v(rst_off)"], "v(vrest)", 2e-3, 1.2)
    assert max(parts.values()) == pytest.approx(expected, abs=2)


def test_ready_cli_prints_figure(tmp_path, capsys):
    path = wake_table(tmp_path, 120e-6, 80e-6, 60e-6)
    code = wave.main(["ready", "--file", str(path), "--enable", "v(en)", "--fb", "v(fb)", "--run", "v(run)",
                      "--resets", "v(rst_on),v(rst_off)", "--rest", "v(vrest)", "--vdd", "1.2"])
    assert code == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["ready_us"]) == pytest.approx(120, abs=2)


def test_ready_without_enable_edge_fails(tmp_path):
    path = write(tmp_path / "flat.txt", ["time", "v(en)", "v(fb)", "v(run)", "v(rst_on)", "v(vrest)"],
                 [(i * 1e-6, 0, 0.5, 0, 0, 0.2) for i in range(10)])
    assert wave.main(["ready", "--file", str(path), "--enable", "v(en)", "--fb", "v(fb)", "--run", "v(run)",
                      "--resets", "v(rst_on)", "--rest", "v(vrest)", "--vdd", "1.2"]) == 2


@pytest.mark.parametrize("name", ["garbled.txt", "backwards.txt", "short_row.txt", "empty.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name)


def test_missing_file_fails(tmp_path):
    assert wave.main(["overshoot", "--file", str(tmp_path / "none.txt"), "--column", "v(pd)", "--t0", "0"]) == 2


def test_missing_column_fails(tmp_path):
    times, values = damped(10e-3, 3e-3, 1)
    path = write(tmp_path / "pd.txt", ["time", "v(pd)"], zip(times, values))
    assert wave.main(["overshoot", "--file", str(path), "--column", "v(fb)", "--t0", "50e-6"]) == 2
