#!/usr/bin/env python3
"""Capacitance on the core's FB and INT nets, read from the netlist that ngspice simulated."""

import argparse
import ast
import math
import operator
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)

# plausible drawn side of a cap_cmim in metres, and the largest wiring capacitor in farads
SIDE_RANGE = (0.5e-6, 100e-6)
WIRE_LIMIT = 1e-12

# a deck sets its measurements to 1e30 first, and a measurement that fails keeps that value
FAILED = 1e20

# reference temperature of the kit's capacitor model
TNOM = 27.0


class InputError(Exception):
    pass


def spice_number(text: str, where: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise InputError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIXES[suffix.lower()] if suffix else value


def arithmetic(text: str, where: str) -> float:
    """Value of plain arithmetic such as 0.9*1.5E-15."""
    operators = {
        ast.Add: operator.add, ast.Sub: operator.sub,
        ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.USub: operator.neg, ast.UAdd: operator.pos,
    }

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in operators:
            return operators[type(node.op)](evaluate(node.operand))
        raise InputError(f"{where}: '{text}' is not plain arithmetic")

    try:
        return evaluate(ast.parse(text.strip().strip("'\"{}"), mode="eval"))
    except (SyntaxError, ZeroDivisionError):
        raise InputError(f"{where}: '{text}' is not plain arithmetic") from None


def read_lines(path: Path) -> list[tuple[int, str]]:
    """Logical lines, continuations joined and comments dropped, with their first line number."""
    try:
        raw = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None

    lines: list[tuple[int, str]] = []
    for number, line in enumerate(raw, 1):
        stripped = line.split("$")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


# netlist

@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    source: Path
    body: list[tuple[int, str]] = field(default_factory=list)


@dataclass
class Capacitor:
    name: str
    nets: tuple[str, str]
    farad: float = 0.0
    width: float = 0.0
    length: float = 0.0

    @property
    def drawn(self) -> bool:
        return self.width > 0


def read_subcircuits(path: Path) -> dict[str, Subcircuit]:
    subcircuits: dict[str, Subcircuit] = {}
    current = None
    for number, line in read_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise InputError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise InputError(f"{path}:{number}: .subckt without a name")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1].lower(), ports, path)
        elif keyword == ".ends":
            if current is None:
                raise InputError(f"{path}:{number}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.body.append((number, line))
    if current is not None:
        raise InputError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


def cmim_sides(instance: str, words: list[str], where: str) -> tuple[float, float]:
    values = {}
    for word in words:
        key, separator, value = word.partition("=")
        if separator:
            values[key.lower()] = value
    sides = []
    for key in ("w", "l"):
        if key not in values:
            raise InputError(f"{where}: cap_cmim {instance} has no {key}")
        side = spice_number(values[key], where)
        if not SIDE_RANGE[0] <= side <= SIDE_RANGE[1]:
            raise InputError(
                f"{where}: cap_cmim {instance} has {key}={values[key]}, that is {side:g} m "
                "(is a unit suffix missing?)"
            )
        sides.append(side)
    return sides[0], sides[1]


def capacitors(paths: list[Path], cell: str) -> list[Capacitor]:
    """Every capacitor inside one subcircuit, nested cells flattened, nets named at its level."""
    subcircuits: dict[str, Subcircuit] = {}
    for path in paths:
        for name, subcircuit in read_subcircuits(path).items():
            if name in subcircuits:
                raise InputError(f"{path}: .subckt {name} is defined twice")
            subcircuits[name] = subcircuit
    if cell not in subcircuits:
        raise InputError(f"{' and '.join(str(path) for path in paths)}: no .subckt {cell}")
    found: list[Capacitor] = []

    def walk(subcircuit: Subcircuit, mapping: dict[str, str], prefix: str, depth: int) -> None:
        path = subcircuit.source
        if depth > 20:
            raise InputError(f"{path}: {subcircuit.name} nests more than 20 levels")

        def net(name: str) -> str:
            name = name.lower()
            return mapping.get(name, prefix + name)

        for number, line in subcircuit.body:
            where = f"{path}:{number}"
            words = line.split()
            kind = words[0][0].lower()
            if kind == "c":
                if len(words) < 4:
                    raise InputError(f"{where}: capacitor {words[0]} without two nets and a value")
                farad = spice_number(words[3], where)
                if not 0 <= farad < WIRE_LIMIT:
                    raise InputError(
                        f"{where}: capacitor {words[0]} of {farad:g} F (is a unit suffix missing?)"
                    )
                found.append(Capacitor(prefix + words[0].lower(), (net(words[1]), net(words[2])), farad=farad))
            elif kind == "x":
                positional = [word for word in words[1:] if "=" not in word]
                if len(positional) < 2:
                    raise InputError(f"{where}: instance {words[0]} without nets and a subcircuit")
                model = positional[-1].lower()
                pins = [net(name) for name in positional[:-1]]
                if model == "cap_cmim":
                    if len(pins) != 2:
                        raise InputError(f"{where}: cap_cmim {words[0]} needs two nets")
                    width, length = cmim_sides(words[0], words[1:], where)
                    found.append(Capacitor(prefix + words[0].lower(), (pins[0], pins[1]), width=width, length=length))
                elif model in subcircuits:
                    child = subcircuits[model]
                    if len(child.ports) != len(pins):
                        raise InputError(
                            f"{where}: {words[0]} gives {len(pins)} nets to {model}, "
                            f"which has {len(child.ports)} ports"
                        )
                    walk(child, dict(zip(child.ports, pins)), f"{prefix}{words[0].lower()}.", depth + 1)

    top = subcircuits[cell]
    walk(top, {port: port for port in top.ports}, "", 0)
    return found


# capacitor model of the corner that was run

@dataclass
class CmimModel:
    area: float       # F per um^2
    perimeter: float  # F per um
    tc1: float
    tc2: float
    temperature: float

    def farad(self, width: float, length: float) -> float:
        # the kit's subcircuit hands the model its sides in um
        w, l = width * 1e6, length * 1e6
        delta = self.temperature - TNOM
        return (self.area * w * l + self.perimeter * 2 * (w + l)) * (1 + self.tc1 * delta + self.tc2 * delta**2)


def library_section(path: Path, section: str) -> list[tuple[int, str]]:
    lines = read_lines(path)
    inside = False
    body = []
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section:
            inside = True
        elif keyword == ".endl" and inside:
            return body
        elif inside:
            body.append((number, line))
    raise InputError(f"{path}: no section {section}")


def cmim_model(deck: Path) -> CmimModel:
    """The corner's area capacitance, from the capacitor library and temperature named in the deck."""
    library = section = None
    temperature = None
    for number, line in read_lines(deck):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 3 and Path(words[1]).name.lower() == "cornercap.lib":
            library, section = Path(words[1]), words[2].lower()
        elif keyword == ".temp" and len(words) == 2:
            temperature = spice_number(words[1], f"{deck}:{number}")
    if library is None:
        raise InputError(f"{deck}: no .lib line for cornerCAP.lib")
    if temperature is None:
        raise InputError(f"{deck}: no .temp line")
    if not library.is_absolute():
        library = deck.parent / library

    area = None
    model_file = None
    for number, line in library_section(library, section):
        words = line.split()
        if words[0].lower() == ".param" and "".join(words[1:]).lower().startswith("cap_carea="):
            area = arithmetic("".join(words[1:]).partition("=")[2], f"{library}:{number}")
        elif words[0].lower() == ".include":
            model_file = library.parent / words[1].strip("'\"")
    if area is None or model_file is None:
        raise InputError(f"{library}: section {section} gives no cap_carea or no model file")

    for number, line in read_lines(model_file):
        words = line.replace("(", " ").replace(")", " ").split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[1].lower() == "cmim_core":
            values = {}
            for word in words[3:]:
                key, separator, value = word.partition("=")
                if separator:
                    values[key.lower()] = value
            where = f"{model_file}:{number}"
            if "cjsw" not in values:
                raise InputError(f"{where}: cmim_core has no CJSW")
            return CmimModel(
                area=area,
                perimeter=spice_number(values["cjsw"], where),
                tc1=spice_number(values.get("tc1", "0"), where),
                tc2=spice_number(values.get("tc2", "0"), where),
                temperature=temperature,
            )
    raise InputError(f"{model_file}: no .model cmim_core")


# figures

@dataclass
class NetCapacitance:
    drawn: float = 0.0
    wire: float = 0.0
    units: int = 0

    @property
    def total(self) -> float:
        return self.drawn + self.wire


def on_net(parts: list[Capacitor], model: CmimModel, net: str, other: str | None = None) -> NetCapacitance:
    """Capacitance from net to everything else, or to one other net; a capacitor across itself counts nowhere."""
    result = NetCapacitance()
    for part in parts:
        if part.nets[0] == part.nets[1] or net not in part.nets:
            continue
        far = part.nets[1] if part.nets[0] == net else part.nets[0]
        if other is not None and far != other:
            continue
        if part.drawn:
            result.drawn += model.farad(part.width, part.length)
            result.units += 1
        else:
            result.wire += part.farad
    return result


def core_capacitance(netlist: Path, deck: Path, cell: str, fb: str, pd: str, ground: str,
                     integrators: list[str]) -> dict[str, float]:
    # the deck holds the cells that were not listed, such as core over its listed children
    parts = capacitors([netlist, deck], cell)
    model = cmim_model(deck)
    fb_ground = on_net(parts, model, fb, ground)
    fb_pd = on_net(parts, model, fb, pd)
    fb_all = on_net(parts, model, fb)
    if fb_ground.units == 0 or fb_pd.units == 0:
        raise InputError(f"{netlist}: no cap_cmim from {fb} to {ground} or from {fb} to {pd} in {cell}")

    figures = {
        "c_fb_units": fb_ground.units,
        "c_fb_pd_units": fb_pd.units,
        "c_fb_ff": fb_ground.drawn * 1e15,
        "c_fb_pd_ff": fb_pd.drawn * 1e15,
        "c_fb_wire_ff": fb_all.wire * 1e15,
        "c_ff": fb_all.total * 1e15,
    }
    for integrator in integrators:
        side = integrator.split("_")[-1]
        node = on_net(parts, model, integrator)
        if node.units == 0:
            raise InputError(f"{netlist}: no cap_cmim on {integrator} in {cell}")
        figures[f"c_int_{side}_units"] = node.units
        figures[f"c_int_{side}_drawn_ff"] = node.drawn * 1e15
        figures[f"c_int_{side}_wire_ff"] = node.wire * 1e15
        figures[f"c_int_{side}_ff"] = node.total * 1e15
    return figures


def read_figures(path: Path) -> dict[str, float]:
    values: dict[str, float] = {}
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        if not separator:
            raise InputError(f"{path}:{number}: expected 'name = number', got '{line.strip()}'")
        try:
            number_value = float(value)
        except ValueError:
            raise InputError(f"{path}:{number}: '{value.strip()}' is not a number") from None
        if not math.isfinite(number_value) or abs(number_value) >= FAILED:
            raise InputError(f"{path}:{number}: {name.strip()} is {value.strip()}, a measurement that failed")
        values[name.strip()] = number_value
    if not values:
        raise InputError(f"{path}: no figures")
    return values


def loopstep_fractions(measured: dict[str, float], capacitance: dict[str, float]) -> tuple[dict[str, float], list[str]]:
    """Charge into each integrator and charge held on it, as fractions of C times the FB step.

    A light whose measurements are missing or failed gives an error and no figure, and the
    other lights are still worked out.
    """
    lights = sorted({name.rpartition("_")[2] for name in measured if name.startswith("dfb_up_")})
    if not lights:
        raise InputError("no dfb_up_LIGHT figure among the measurements")
    c = capacitance["c_ff"] * 1e-15
    results = {}
    errors = []
    for light in lights:
        try:
            results.update(light_fractions(measured, capacitance, c, light))
        except InputError as error:
            errors.append(str(error))
    return results, errors


def light_fractions(measured: dict[str, float], capacitance: dict[str, float], c: float,
                    light: str) -> dict[str, float]:
    results = {}

    def get(name: str) -> float:
        key = f"{name}_{light}"
        if key not in measured:
            raise InputError(f"measurement {key} is missing")
        return measured[key]

    # FB steps in mV, charges in C, currents in A, levels in V
    charge_up = c * get("dfb_up") * 1e-3
    charge_down = -c * get("dfb_down") * 1e-3
    if charge_up <= 0 or charge_down <= 0:
        raise InputError(
            f"FB did not rise and then fall at {light} "
            f"(dfb_up {get('dfb_up'):g} mV, dfb_down {get('dfb_down'):g} mV)"
        )
    span = get("span")
    for side in ("on", "off"):
        rest = get(f"{side}_rest")
        results[f"q_{side}_up_{light}"] = (get(f"q_{side}_up") - rest * span) / charge_up
        results[f"q_{side}_down_{light}"] = (get(f"q_{side}_down") - rest * span) / charge_down
    rise_on = get("int_on_peak") - get("int_on_rest")
    rise_off = get("int_off_peak") - get("int_off_rest")
    results[f"held_on_up_{light}"] = capacitance["c_int_on_ff"] * 1e-15 * rise_on / charge_up
    results[f"held_off_down_{light}"] = capacitance["c_int_off_ff"] * 1e-15 * rise_off / charge_down
    return results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, type=Path, help="cells.spice of the run")
    parser.add_argument("--deck", required=True, type=Path, help="run.sp of the run, for the corner and temperature")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--fb", default="fb")
    parser.add_argument("--pd", default="pd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--integrators", default="int_on,int_off")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("values", help="print C and C_int")
    loopstep = commands.add_parser("loopstep", help="held fractions from the loopstep measurements")
    loopstep.add_argument("--file", required=True, type=Path)
    arguments = parser.parse_args(argv)

    try:
        capacitance = core_capacitance(
            arguments.netlist, arguments.deck, arguments.cell.lower(), arguments.fb.lower(),
            arguments.pd.lower(), arguments.ground.lower(),
            [name.strip().lower() for name in arguments.integrators.split(",") if name.strip()],
        )
        figures = dict(capacitance)
        errors = []
        if arguments.command == "loopstep":
            fractions, errors = loopstep_fractions(read_figures(arguments.file), capacitance)
            figures.update(fractions)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
