import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "capacitance.py"

specification = importlib.util.spec_from_file_location("capacitance", SCRIPT)
capacitance = importlib.util.module_from_spec(specification)
specification.loader.exec_module(capacitance)

# a 3.8 um cap_cmim from the kit's model card: 1.5 fF/um^2 and 40 aF/um of perimeter at typical
UNIT_TYPICAL = 1.5e-15 * 3.8 * 3.8 + 40e-18 * 2 * 7.6
UNIT_WORST = 1.1 * 1.5e-15 * 3.8 * 3.8 + 40e-18 * 2 * 7.6

CORNER_LIBRARY = """\
.LIB cap_typ
.param cap_carea = 1.5E-15
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.include capacitors_mod.lib
.ENDL cap_wcs
"""

MODEL = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"

# flat, as Magic extracts it: 3 units on fb, 2 from fb to PD, 1 on each INT, a dummy and wiring
EXTRACTED = """\
* core, extracted
.subckt core VDD VSS PD INT_ON INT_OFF
X0 fb VSS cap_cmim l=3.8u w=3.8u
X1 fb VSS cap_cmim l=3.8u w=3.8u
X2 VSS fb cap_cmim l=3.8u w=3.8u
X3 fb PD cap_cmim l=3.8u w=3.8u
X4 fb PD cap_cmim l=3.8u
+ w=3.8u
X5 INT_ON VSS cap_cmim l=3.8u w=3.8u
X6 INT_OFF VSS cap_cmim l=3.8u w=3.8u
X7 VSS VSS cap_cmim l=3.8u w=3.8u
X8 amp PD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=55.5f ad=55.5f ps=0.74u pd=0.74u
Cw0 fb VSS 10f
Cw1 INT_ON fb 2e-15
Cw2 INT_OFF VSS 1.5f
.ends core
.subckt other A B
X0 A B cap_cmim l=3.8u w=3.8u
.ends other
"""

# the same capacitors in a hierarchy, as in the schematic
SCHEMATIC = """\
.subckt core VDD VSS PD INT_ON INT_OFF
xpr VSS PD fb front
xon VSS INT_ON integ
xoff VSS INT_OFF integ
.ends core
.subckt front VSS PD FB
xc1 FB VSS cap_cmim w=3.8u l=3.8u $ unit
xc2 FB VSS cap_cmim w=3.8u l=3.8u
xc3 FB VSS cap_cmim w=3.8u l=3.8u
xcx1 FB PD cap_cmim w=3.8u l=3.8u
xcx2 FB PD cap_cmim w=3.8u l=3.8u
xinner VSS inner front_inner
.ends front
.subckt front_inner VSS N
xc N VSS cap_cmim w=3.8u l=3.8u
.ends front_inner
.subckt integ VSS INT
xcap INT VSS cap_cmim w=3.8u l=3.8u
.ends integ
"""


def write_run(folder: Path, netlist: str, section: str = "cap_typ", temperature: str = "27") -> tuple[Path, Path]:
    kit = folder / "kit"
    kit.mkdir(exist_ok=True)
    (kit / "cornerCAP.lib").write_text(CORNER_LIBRARY)
    (kit / "capacitors_mod.lib").write_text(MODEL)
    deck = folder / "run.sp"
    deck.write_text(f"* run\n.lib {kit / 'cornerCAP.lib'} {section}\n.temp {temperature}\n.include cells.spice\n")
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    return cells, deck


def run(capsys, cells: Path, deck: Path, *extra: str):
    code = capacitance.main(["--netlist", str(cells), "--deck", str(deck), *extra])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return code, values, captured.err


def test_extracted_netlist(tmp_path, capsys):
    cells, deck = write_run(tmp_path, EXTRACTED)
    code, values, _ = run(capsys, cells, deck, "values")
    assert code == 0
    assert values["c_fb_units"] == 3
    assert values["c_fb_pd_units"] == 2
    assert values["c_fb_ff"] == pytest.approx(3 * UNIT_TYPICAL * 1e15, rel=1e-5)
    assert values["c_fb_pd_ff"] == pytest.approx(2 * UNIT_TYPICAL * 1e15, rel=1e-5)
    # wiring on fb: 10 fF to VSS and 2 fF to INT_ON
    assert values["c_fb_wire_ff"] == pytest.approx(12, rel=1e-5)
    assert values["c_ff"] == pytest.approx(5 * UNIT_TYPICAL * 1e15 + 12, rel=1e-5)
    assert values["c_int_on_ff"] == pytest.approx(UNIT_TYPICAL * 1e15 + 2, rel=1e-5)
    assert values["c_int_off_ff"] == pytest.approx(UNIT_TYPICAL * 1e15 + 1.5, rel=1e-5)


def test_schematic_hierarchy_gives_the_same_capacitors(tmp_path, capsys):
    cells, deck = write_run(tmp_path, SCHEMATIC)
    code, values, _ = run(capsys, cells, deck, "values")
    assert code == 0
    assert values["c_fb_units"] == 3
    assert values["c_ff"] == pytest.approx(5 * UNIT_TYPICAL * 1e15, rel=1e-5)
    assert values["c_int_on_ff"] == pytest.approx(UNIT_TYPICAL * 1e15, rel=1e-5)


def test_corner_and_temperature(tmp_path, capsys):
    cells, deck = write_run(tmp_path, EXTRACTED, section="cap_wcs", temperature="70")
    code, values, _ = run(capsys, cells, deck, "values")
    assert code == 0
    factor = 1 + 3.6e-6 * 43 + 2e-9 * 43**2
    assert values["c_fb_ff"] == pytest.approx(3 * UNIT_WORST * factor * 1e15, rel=1e-5)


def test_dropped_unit_moves_the_figure(tmp_path, capsys):
    dropped = EXTRACTED.replace("X1 fb VSS cap_cmim l=3.8u w=3.8u\n", "")
    cells, deck = write_run(tmp_path, dropped)
    code, values, _ = run(capsys, cells, deck, "values")
    assert code == 0
    assert values["c_fb_units"] == 2
    assert values["c_ff"] == pytest.approx(4 * UNIT_TYPICAL * 1e15 + 12, rel=1e-5)


@pytest.mark.parametrize("old, new", [
    ("X5 INT_ON VSS cap_cmim l=3.8u w=3.8u", "X5 INT_ON VSS cap_cmim l=3.8u w=3.8"),
    ("X0 fb VSS cap_cmim l=3.8u w=3.8u", "X0 fb VSS cap_cmim l=3.8e-3u w=3.8u"),
    ("Cw0 fb VSS 10f", "Cw0 fb VSS 10"),
])
def test_missing_unit_fails(tmp_path, capsys, old, new):
    cells, deck = write_run(tmp_path, EXTRACTED.replace(old, new))
    code, values, error = run(capsys, cells, deck, "values")
    assert code == 1
    assert values == {}
    assert "unit suffix" in error


@pytest.mark.parametrize("text", [
    EXTRACTED.replace(".ends core\n", ""),
    EXTRACTED.replace(".subckt core", ".subckt kernel"),
    EXTRACTED.replace("Cw2 INT_OFF VSS 1.5f", "Cw2 INT_OFF VSS 1.5fF.x"),
    EXTRACTED.replace("X6 INT_OFF VSS cap_cmim l=3.8u w=3.8u\n", ""),
    "\x00\x9f garbled\n",
    "",
])
def test_garbled_netlist_fails(tmp_path, capsys, text):
    cells, deck = write_run(tmp_path, text)
    code, values, error = run(capsys, cells, deck, "values")
    assert code == 1
    assert values == {}
    assert error.startswith("error:")


def test_deck_without_capacitor_corner_fails(tmp_path, capsys):
    cells, deck = write_run(tmp_path, EXTRACTED)
    deck.write_text("* run\n.temp 27\n")
    code, _, error = run(capsys, cells, deck, "values")
    assert code == 1
    assert "cornerCAP.lib" in error


MEASURED = """\

dfb_up_10p = 8
dfb_down_10p = -10
span_10p = 5e-3
on_rest_10p = 1e-13
off_rest_10p = -2e-13
q_on_up_10p = 3.5e-15
q_off_up_10p = -1e-15
q_on_down_10p = 5e-16
q_off_down_10p = 2e-15
int_on_rest_10p = 0.35
int_on_peak_10p = 0.4
int_off_rest_10p = 0.33
int_off_peak_10p = 0.35
"""


def test_loopstep_fractions(tmp_path, capsys):
    cells, deck = write_run(tmp_path, EXTRACTED)
    measured = tmp_path / "loopstep.txt"
    measured.write_text(MEASURED)
    code, values, error = run(capsys, cells, deck, "loopstep", "--file", str(measured))
    assert code == 0, error
    c = (5 * UNIT_TYPICAL + 12e-15)
    c_on = UNIT_TYPICAL + 2e-15
    c_off = UNIT_TYPICAL + 1.5e-15
    up = c * 8e-3
    down = c * 10e-3
    assert values["q_on_up_10p"] == pytest.approx((3.5e-15 - 1e-13 * 5e-3) / up, rel=1e-5)
    assert values["q_off_up_10p"] == pytest.approx((-1e-15 + 2e-13 * 5e-3) / up, rel=1e-5)
    assert values["q_off_down_10p"] == pytest.approx((2e-15 + 2e-13 * 5e-3) / down, rel=1e-5)
    assert values["held_on_up_10p"] == pytest.approx(c_on * 0.05 / up, rel=1e-5)
    assert values["held_off_down_10p"] == pytest.approx(c_off * 0.02 / down, rel=1e-5)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("int_off_peak_10p = 0.35\n", ""),
    lambda text: text.replace("int_on_rest_10p = 0.35", "int_on_rest_10p = 1e+30"),
    lambda text: text.replace("dfb_down_10p = -10", "dfb_down_10p = 10"),
    lambda text: text.replace("q_on_up_10p = 3.5e-15", "q_on_up_10p = nan"),
    lambda text: text.replace("span_10p = 5e-3", "span_10p 5e-3"),
    lambda text: "",
])
def test_loopstep_bad_measurements_fail(tmp_path, capsys, edit):
    cells, deck = write_run(tmp_path, EXTRACTED)
    measured = tmp_path / "loopstep.txt"
    measured.write_text(edit(MEASURED))
    code, values, error = run(capsys, cells, deck, "loopstep", "--file", str(measured))
    assert code == 1
    assert not [name for name in values if name.startswith(("q_", "held_"))]
    assert error.startswith("error:")


def test_loopstep_one_bad_light_keeps_the_other(tmp_path, capsys):
    cells, deck = write_run(tmp_path, EXTRACTED)
    measured = tmp_path / "loopstep.txt"
    bright = MEASURED.replace("_10p =", "_10n =").replace("dfb_down_10n = -10", "dfb_down_10n = 2")
    measured.write_text(MEASURED + bright)
    code, values, error = run(capsys, cells, deck, "loopstep", "--file", str(measured))
    assert code == 1
    assert "held_on_up_10p" in values
    assert "held_on_up_10n" not in values
    assert "at 10n" in error


def test_core_defined_in_the_deck(tmp_path, capsys):
    cells, deck = write_run(tmp_path, "* listed children only\n" + SCHEMATIC[SCHEMATIC.index(".subckt front "):])
    deck.write_text(deck.read_text() + SCHEMATIC[:SCHEMATIC.index(".subckt front ")])
    code, values, error = run(capsys, cells, deck, "values")
    assert code == 0, error
    assert values["c_ff"] == pytest.approx(5 * UNIT_TYPICAL * 1e15, rel=1e-5)


def test_core_defined_twice_fails(tmp_path, capsys):
    cells, deck = write_run(tmp_path, EXTRACTED)
    deck.write_text(deck.read_text() + SCHEMATIC)
    code, _, error = run(capsys, cells, deck, "values")
    assert code == 1
    assert "defined twice" in error
