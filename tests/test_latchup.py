import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "latchup.py"

specification = importlib.util.spec_from_file_location("latchup", SCRIPT)
latchup = importlib.util.module_from_spec(specification)
specification.loader.exec_module(latchup)


def draw(path, n_active, ties, wells=()):
    """A cell with N+ active boxes, substrate ties (p+ active) and n-wells, all in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for x1, y1, x2, y2 in n_active:
        cell.shapes(layout.layer(*latchup.ACTIV)).insert(db.DBox(x1, y1, x2, y2))
    for x, y in ties:
        cell.shapes(layout.layer(*latchup.ACTIV)).insert(db.DBox(x - 0.39, y - 0.39, x + 0.39, y + 0.39))
        cell.shapes(layout.layer(*latchup.PSD)).insert(db.DBox(x - 0.42, y - 0.42, x + 0.42, y + 0.42))
    for box in wells:
        cell.shapes(layout.layer(*latchup.NWELL)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_long_device_with_end_ties_fails_in_its_middle(tmp_path):
    # 66 um of active with a tie centred 1 um beyond each end
    gds = draw(tmp_path / "long.gds", [(0, 0, 66, 0.3)], [(-1.0, 0.15), (67.0, 0.15)])
    result = run(gds)
    assert result.returncode == 1
    # the ties' active ends at -0.61 and starts at 66.61, so 19.39 to 46.61 is too far
    parts = [re.findall(r"\(([-\d.]+), ([-\d.]+)\)", text) for text in result.stdout.splitlines()
             if text.startswith("LU.b: N+ active from")]
    assert len(parts) == 1
    (left, _), (right, _) = parts[0]
    assert abs(float(left) - 19.39) < 0.05 and abs(float(right) - 46.61) < 0.05


def test_tie_in_the_middle_passes(tmp_path):
    gds = draw(tmp_path / "split.gds", [(0, 0, 33, 0.3), (34.6, 0, 67.6, 0.3)],
               [(-1.0, 0.15), (33.8, 0.15), (68.6, 0.15)])
    result = run(gds)
    assert result.returncode == 0, result.stdout
    assert "0 part(s)" in result.stdout


def test_edge_of_the_reach(tmp_path):
    # the tie's active ends at 0.39; N+ active up to 20.29 lies within 19.9 um, up to 20.49 it
    # reaches 20.1 um
    near = draw(tmp_path / "near.gds", [(19.69, 0, 20.29, 0.3)], [(0, 0.15)])
    far = draw(tmp_path / "far.gds", [(19.89, 0, 20.49, 0.3)], [(0, 0.15)])
    assert run(near).returncode == 0
    assert run(far).returncode == 1


def test_reach_is_a_distance_not_a_square(tmp_path):
    # 16 um right and 13 um up from the tie's corner is 20.6 um away, inside a 20 um square
    gds = draw(tmp_path / "corner.gds", [(16.39, 13.39, 17, 14)], [(0, 0)])
    assert run(gds).returncode == 1


def test_p_active_in_a_well_is_no_substrate_tie(tmp_path):
    gds = draw(tmp_path / "welltie.gds", [(10, 0, 11, 0.3)], [(0, 0.15)], wells=[(-2, -2, 2, 2)])
    assert run(gds).returncode == 1


def test_n_active_in_a_well_is_not_judged(tmp_path):
    gds = draw(tmp_path / "ntap.gds", [(40, 0, 41, 0.3)], [(0, 0.15)], wells=[(39, -1, 42, 1.3)])
    assert run(gds).returncode == 0


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_text("not a layout")
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
