import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "events.py"
# written by ngspice from tests/cases/handshakes.sp
CASE = ROOT / "tests" / "cases" / "handshakes.txt"
VDD = 1.2
US = 1e-6

specification = importlib.util.spec_from_file_location("events", SCRIPT)
events = importlib.util.module_from_spec(specification)
specification.loader.exec_module(events)


def run(capsys, *arguments):
    code = events.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(output):
    values = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return values


def sample(points, time):
    """Piecewise-linear value at time, from (time, value) corners."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def pulses(*falls, width=4, edge=0.2, high=VDD):
    """Active-low request, low from each fall time (us) for width us."""
    points = [(0.0, high)]
    for fall in falls:
        points += [(fall, high), (fall + edge, 0.0), (fall + width, 0.0), (fall + width + edge, high)]
    return points


def acknowledges(*rises, width=4, edge=0.2):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, VDD), (rise + width, VDD), (rise + width + edge, 0.0)]
    return points


def write_wrdata(path, signals, stop=100.0, step=0.05):
    """Write signals given in us as an ngspice wrdata file (time in seconds)."""
    names = list(signals)
    lines = [" time            " + "".join(f"v({name})".ljust(16) for name in names)]
    count = round(stop / step)
    for index in range(count + 1):
        time = index * step
        values = [sample(signals[name], time) for name in names]
        lines.append(" " + "  ".join(f"{value:.8e}" for value in [time * US] + values) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def lines(tmp_path, **signals):
    signals.setdefault("req_on_n", [(0.0, VDD)])
    signals.setdefault("req_off_n", [(0.0, VDD)])
    signals.setdefault("ack_on", [(0.0, 0.0)])
    signals.setdefault("ack_off", [(0.0, 0.0)])
    return write_wrdata(tmp_path / "lines.txt", signals)


# stored ngspice case


def test_case_step_on(capsys):
    code, out, _ = run(capsys, "step", "--file", CASE, "--vdd", VDD, "--t0", 110 * US,
                       "--window", 40 * US, "--contrast", 0.3)
    assert code == 0
    result = figures(out)
    assert result["right_events"] == 1
    assert result["wrong_events"] == 2
    assert result["latency_us"] == pytest.approx(10.14, abs=0.01)


def test_case_step_off(capsys):
    code, out, _ = run(capsys, "step", "--file", CASE, "--vdd", VDD, "--t0", 65 * US,
                       "--window", 20 * US, "--contrast", -0.3)
    assert code == 0
    result = figures(out)
    assert result["right_events"] == 1
    assert result["wrong_events"] == 2
    assert result["latency_us"] == pytest.approx(5.14, abs=0.01)


def test_case_count(capsys):
    _, out, _ = run(capsys, "count", "--file", CASE, "--vdd", VDD, "--from", 0)
    assert figures(out) == {"events": 7, "on_events": 3, "off_events": 4}
    _, out, _ = run(capsys, "count", "--file", CASE, "--vdd", VDD, "--from", 50 * US, "--to", 150 * US)
    assert figures(out) == {"events": 4, "on_events": 1, "off_events": 3}


def test_case_count_suffix(capsys):
    _, out, _ = run(capsys, "count", "--file", CASE, "--vdd", VDD, "--from", 50 * US, "--to", 150 * US, "--suffix", "_up")
    assert figures(out) == {"events_up": 4, "on_events_up": 1, "off_events_up": 3}


def test_case_function(capsys):
    edges = ",".join(str(t * US) for t in (10, 60, 110, 160))
    code, out, _ = run(capsys, "function", "--file", CASE, "--vdd", VDD, "--edges", edges)
    assert code == 0
    assert figures(out) == {"good_edges": 2, "on_handshakes": 2, "off_handshakes": 3}


def test_case_vdd_from_environment(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    _, out, _ = run(capsys, "count", "--file", CASE, "--from", 0)
    assert figures(out)["events"] == 7


# edges


def test_falling_edges_only_and_each_once(capsys, tmp_path):
    path = lines(tmp_path, req_on_n=pulses(10, 20, 30, 40, 50), req_off_n=pulses(60, 70))
    _, out, _ = run(capsys, "count", "--file", path, "--vdd", VDD, "--from", 0)
    assert figures(out) == {"events": 7, "on_events": 5, "off_events": 2}


def test_rising_line_is_no_event(capsys, tmp_path):
    path = lines(tmp_path, req_on_n=[(0.0, 0.0), (20.0, 0.0), (20.2, VDD)])
    _, out, _ = run(capsys, "count", "--file", path, "--vdd", VDD, "--from", 0)
    assert figures(out)["events"] == 0


def test_hysteresis(capsys, tmp_path):
    # dips to half supply never count, and a line that falls twice without
    # rising above 0.7 of the supply in between counts once
    shallow = [(0.0, VDD), (10.0, VDD), (10.2, 0.5 * VDD), (12.0, 0.5 * VDD), (12.2, VDD)]
    double = [(0.0, VDD), (30.0, VDD), (30.2, 0.1), (32.0, 0.1), (32.2, 0.6 * VDD),
              (34.0, 0.6 * VDD), (34.2, 0.1), (36.0, 0.1), (36.2, VDD)]
    path = lines(tmp_path, req_on_n=shallow, req_off_n=double)
    _, out, _ = run(capsys, "count", "--file", path, "--vdd", VDD, "--from", 0)
    assert figures(out) == {"events": 1, "on_events": 0, "off_events": 1}


def test_vdd_option_sets_thresholds(capsys, tmp_path):
    path = lines(tmp_path, req_on_n=pulses(10, 20))
    _, out, _ = run(capsys, "count", "--file", path, "--vdd", 2 * VDD, "--from", 0)
    assert figures(out)["events"] == 0


def test_edge_time_interpolated(capsys, tmp_path):
    # 1.2 V to 0 in 1 us crosses 0.36 V 0.7 us after the start
    path = lines(tmp_path, req_on_n=[(0.0, VDD), (10.0, VDD), (11.0, 0.0), (20.0, 0.0), (21.0, VDD)])
    _, out, _ = run(capsys, "step", "--file", path, "--vdd", VDD, "--t0", 10 * US,
                    "--window", 20 * US, "--contrast", 0.3)
    assert figures(out)["latency_us"] == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize(
    "on_fall, off_fall, contrast, right, wrong, latency",
    [
        (13.0, 11.0, 0.3, 1, 1, 3.0),
        (12.0, 15.0, 0.3, 1, 1, 2.0),
        (13.0, 11.0, -0.3, 1, 1, 1.0),
        (12.0, 15.0, -0.3, 1, 1, 5.0),
    ],
)
def test_step_first_right_edge(capsys, tmp_path, on_fall, off_fall, contrast, right, wrong, latency):
    path = lines(tmp_path, req_on_n=pulses(on_fall, width=1), req_off_n=pulses(off_fall, width=1))
    _, out, _ = run(capsys, "step", "--file", path, "--vdd", VDD, "--t0", 10 * US,
                    "--window", 20 * US, "--contrast", contrast)
    result = figures(out)
    assert result["right_events"] == right
    assert result["wrong_events"] == wrong
    assert result["latency_us"] == pytest.approx(latency + 0.14, abs=0.01)


def test_step_earliest_of_two_right_edges(capsys, tmp_path):
    path = lines(tmp_path, req_on_n=pulses(14, 22, width=2))
    _, out, _ = run(capsys, "step", "--file", path, "--vdd", VDD, "--t0", 10 * US,
                    "--window", 20 * US, "--contrast", 0.3)
    result = figures(out)
    assert result["right_events"] == 2
    assert result["latency_us"] == pytest.approx(4.14, abs=0.01)


def test_step_window_limits_right_not_wrong(capsys, tmp_path):
    path = lines(tmp_path, req_on_n=pulses(12, 40), req_off_n=pulses(50, 80))
    _, out, _ = run(capsys, "step", "--file", path, "--vdd", VDD, "--t0", 10 * US,
                    "--window", 20 * US, "--contrast", 0.3)
    result = figures(out)
    assert result["right_events"] == 1
    assert result["wrong_events"] == 2


def test_step_without_right_event_prints_no_latency(capsys, tmp_path):
    path = lines(tmp_path, req_off_n=pulses(20))
    code, out, _ = run(capsys, "step", "--file", path, "--vdd", VDD, "--t0", 10 * US,
                       "--window", 20 * US, "--contrast", 0.3)
    assert code == 0
    assert "latency_us" not in figures(out)
    assert "latency_us:" in out
    assert figures(out)["wrong_events"] == 1


# handshakes


def test_function_counts_handshakes_by_sign(capsys, tmp_path):
    path = lines(tmp_path, req_on_n=pulses(20, 30), ack_on=acknowledges(22, 32),
                 req_off_n=pulses(60), ack_off=acknowledges(62))
    _, out, _ = run(capsys, "function", "--file", path, "--vdd", VDD, "--edges", f"{10 * US},{50 * US}")
    assert figures(out) == {"good_edges": 2, "on_handshakes": 2, "off_handshakes": 1}


def test_function_expects_on_first(capsys, tmp_path):
    path = lines(tmp_path, req_on_n=pulses(60), ack_on=acknowledges(62),
                 req_off_n=pulses(20), ack_off=acknowledges(22))
    _, out, _ = run(capsys, "function", "--file", path, "--vdd", VDD, "--edges", f"{10 * US},{50 * US}")
    assert figures(out)["good_edges"] == 0


def test_function_needs_all_four_phases(capsys, tmp_path):
    # withdrawn before the acknowledge, acknowledge before the request, and
    # acknowledge that never falls
    withdrawn = lines(tmp_path, req_on_n=pulses(20), ack_on=acknowledges(30))
    _, out, _ = run(capsys, "function", "--file", withdrawn, "--vdd", VDD, "--edges", f"{10 * US}")
    assert figures(out) == {"good_edges": 0, "on_handshakes": 0, "off_handshakes": 0}

    early = lines(tmp_path, req_on_n=pulses(20), ack_on=acknowledges(19, width=3))
    _, out, _ = run(capsys, "function", "--file", early, "--vdd", VDD, "--edges", f"{10 * US}")
    assert figures(out)["on_handshakes"] == 0

    stuck = lines(tmp_path, req_on_n=pulses(20), ack_on=[(0.0, 0.0), (22.0, 0.0), (22.2, VDD)])
    _, out, _ = run(capsys, "function", "--file", stuck, "--vdd", VDD, "--edges", f"{10 * US}")
    assert figures(out)["on_handshakes"] == 0


def test_function_wrong_sign_spoils_edge(capsys, tmp_path):
    path = lines(tmp_path, req_on_n=pulses(20, 70), ack_on=acknowledges(22, 72),
                 req_off_n=pulses(30, 60), ack_off=acknowledges(32, 62))
    _, out, _ = run(capsys, "function", "--file", path, "--vdd", VDD, "--edges", f"{10 * US},{50 * US}")
    assert figures(out) == {"good_edges": 0, "on_handshakes": 2, "off_handshakes": 2}


def test_function_handshake_must_finish_before_next_edge(capsys, tmp_path):
    path = lines(tmp_path, req_on_n=pulses(45, width=8), ack_on=acknowledges(47, width=8),
                 req_off_n=pulses(60), ack_off=acknowledges(62))
    _, out, _ = run(capsys, "function", "--file", path, "--vdd", VDD, "--edges", f"{10 * US},{50 * US}")
    assert figures(out)["good_edges"] == 1


# bad input


def failure(capsys, *arguments):
    code, out, err = run(capsys, *arguments)
    assert code != 0
    assert "error" in err
    assert figures(out) == {}
    return err


def test_missing_file(capsys, tmp_path):
    err = failure(capsys, "count", "--file", tmp_path / "absent.txt", "--vdd", VDD, "--from", 0)
    assert "absent.txt" in err


def test_missing_column(capsys, tmp_path):
    path = write_wrdata(tmp_path / "partial.txt", {"req_on_n": [(0.0, VDD)]})
    err = failure(capsys, "count", "--file", path, "--vdd", VDD, "--from", 0)
    assert "req_off_n" in err


def test_empty_file(capsys, tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    failure(capsys, "count", "--file", path, "--vdd", VDD, "--from", 0)
    path.write_text("\n  \n")
    failure(capsys, "count", "--file", path, "--vdd", VDD, "--from", 0)


def test_header_only(capsys, tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time  v(req_on_n)  v(req_off_n)\n")
    failure(capsys, "count", "--file", path, "--vdd", VDD, "--from", 0)


def test_no_header(capsys, tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0 1.2 1.2\n1e-6 1.2 1.2\n")
    failure(capsys, "count", "--file", path, "--vdd", VDD, "--from", 0)


@pytest.mark.parametrize("bad_line", [" 5e-05  1.2  oops", " 5e-05  1.2", " 5e-05  1.2  1.2  1.2", " 5e-05 nan 1.2"])
def test_garbled_line(capsys, tmp_path, bad_line):
    path = write_wrdata(tmp_path / "garbled.txt", {"req_on_n": [(0.0, VDD)], "req_off_n": [(0.0, VDD)]})
    text = path.read_text().splitlines()
    text.insert(500, bad_line)
    path.write_text("\n".join(text) + "\n")
    err = failure(capsys, "count", "--file", path, "--vdd", VDD, "--from", 0)
    assert ":501:" in err


def test_time_going_backwards(capsys, tmp_path):
    path = write_wrdata(tmp_path / "backwards.txt", {"req_on_n": [(0.0, VDD)], "req_off_n": [(0.0, VDD)]})
    text = path.read_text().splitlines()
    text[300], text[301] = text[301], text[300]
    path.write_text("\n".join(text) + "\n")
    err = failure(capsys, "count", "--file", path, "--vdd", VDD, "--from", 0)
    assert "backwards" in err


@pytest.mark.parametrize(
    "arguments",
    [
        ["step", f"--t0={-1 * US}", "--window", 10 * US, "--contrast", 0.3],
        ["step", "--t0", 95 * US, "--window", 10 * US, "--contrast", 0.3],
        ["step", "--t0", 10 * US, "--window", 0, "--contrast", 0.3],
        ["count", f"--from={-1 * US}"],
        ["count", "--from", 10 * US, "--to", 101 * US],
        ["count", "--from", 50 * US, "--to", 40 * US],
        ["function", "--edges", f"{10 * US},{120 * US}"],
        ["function", f"--edges={-5 * US},{10 * US}"],
        ["function", "--edges", f"{50 * US},{10 * US}"],
    ],
)
def test_window_outside_data(capsys, tmp_path, arguments):
    # negative values go in the --name=value form, which argparse needs for
    # numbers with an exponent
    path = lines(tmp_path)
    failure(capsys, *arguments, "--file", path, "--vdd", VDD)


def test_zero_contrast(capsys, tmp_path):
    failure(capsys, "step", "--file", lines(tmp_path), "--vdd", VDD, "--t0", 10 * US,
            "--window", 10 * US, "--contrast", 0)


def test_no_supply_given(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    failure(capsys, "count", "--file", lines(tmp_path), "--from", 0)
    monkeypatch.setenv("SIGNOFF_VDD", "typical")
    failure(capsys, "count", "--file", lines(tmp_path), "--from", 0)


def test_command_exit_status(tmp_path):
    good = subprocess.run([sys.executable, SCRIPT, "count", "--file", CASE, "--vdd", str(VDD), "--from", "0"],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "on_events = 3" in good.stdout.splitlines()

    bad = subprocess.run([sys.executable, SCRIPT, "count", "--file", tmp_path / "absent.txt",
                          "--vdd", str(VDD), "--from", "0"], capture_output=True, text=True)
    assert bad.returncode != 0
    assert "absent.txt" in bad.stderr
    assert bad.stdout == ""
