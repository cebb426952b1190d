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


def margin_table(tmp_path, on_peak, off_peak, on_trip, off_trip, on_fires=True):
    """INT_ON bumps by on_peak in the quiet window, then ramps to its request at 6 ms."""
    names = ["time", "v(int_on)", "v(int_off)", "v(vrest)", "v(req_on_n)", "v(req_off_n)"]
    rows = []
    for step in range(1001):
        t = step * 10e-6
        rest = 0.3
        on = rest + (on_peak if 2e-3 <= t <= 2.2e-3 else 0.0)
        off = rest + (off_peak if 3e-3 <= t <= 3.2e-3 else 0.0)
        if 5e-3 <= t < 6.2e-3:
            on = rest + on_trip * min(t - 5e-3, 1e-3) / 1e-3
        request_on = 0.0 if on_fires and 6e-3 <= t < 6.2e-3 else 1.2
        if 7.5e-3 <= t < 8.2e-3:
            off = rest + off_trip * min(t - 7.5e-3, 0.5e-3) / 0.5e-3
        request_off = 0.0 if 8e-3 <= t < 8.2e-3 else 1.2
        rows.append([t, on, off, rest, request_on, request_off])
    return write(tmp_path / "margin.txt", names, rows)


def run_margin(capsys, path):
    code = wave.main(["margin", "--file", str(path), "--rest", "v(vrest)", "--quiet", "1e-3,4e-3",
                      "--channel", "on,v(int_on),v(req_on_n),4.5e-3",
                      "--channel", "off,v(int_off),v(req_off_n),7e-3", "--vdd", "1.2"])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return code, out, values


@pytest.mark.parametrize("on_peak, off_peak", [(0.02, 0.01), (0.01, 0.02)])
def test_margin_known_values_in_both_orders(tmp_path, capsys, on_peak, off_peak):
    path = margin_table(tmp_path, on_peak, off_peak, 0.055, 0.050)
    code, _, values = run_margin(capsys, path)
    assert code == 0
    assert values["quiet_rise_on_mv"] == pytest.approx(1e3 * on_peak)
    assert values["trip_on_mv"] == pytest.approx(55, abs=1)
    assert values["trip_off_mv"] == pytest.approx(50, abs=1.5)
    assert values["margin_on_mv"] == pytest.approx(55 - 1e3 * on_peak, abs=1)
    assert values["margin_mv"] == pytest.approx(min(55 - 1e3 * on_peak, 50 - 1e3 * off_peak), abs=1.5)


def test_margin_without_request_prints_no_trip(tmp_path, capsys):
    path = margin_table(tmp_path, 0.02, 0.01, 0.055, 0.05, on_fires=False)
    code, out, values = run_margin(capsys, path)
    assert code == 0
    assert "margin_on_mv" not in values and "trip_on_mv" not in values
    assert "no on request after the step" in out
    assert values["margin_mv"] == pytest.approx(40, abs=1.5)


def test_margin_window_outside_data_fails(tmp_path, capsys):
    path = margin_table(tmp_path, 0.02, 0.01, 0.055, 0.05)
    code = wave.main(["margin", "--file", str(path), "--rest", "v(vrest)", "--quiet", "1e-3,40e-3",
                      "--channel", "on,v(int_on),v(req_on_n),4.5e-3", "--vdd", "1.2"])
    assert code == 2
    assert "outside the data" in capsys.readouterr().err


def test_margin_garbled_channel_fails(tmp_path, capsys):
    path = margin_table(tmp_path, 0.02, 0.01, 0.055, 0.05)
    code = wave.main(["margin", "--file", str(path), "--rest", "v(vrest)", "--quiet", "1e-3,4e-3",
                      "--channel", "on,v(int_on),4.5e-3", "--vdd", "1.2"])
    assert code == 2
