#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of process, supply, temperature and passives."""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "mosaicpixel.toml"

CROSSINGS = {
    "fast_hot_low": {"process": "ff", "vdd": 1.08, "temp": 70, "passives": "bcs"},
    "slow_hot": {"process": "ss", "vdd": 1.32, "temp": 70, "passives": "wcs"},
    "slow_cold_bcs": {"process": "ss", "vdd": 1.08, "temp": 0, "passives": "bcs"},
    "fast_hot_wcs": {"process": "ff", "vdd": 1.32, "temp": 70, "passives": "wcs"},
}

# shortest bench of each block
BENCHES = {
    "photoreceptor and differentiator": "dcop",
    "loop stability": "loopgain",
    "bias floors": "floors",
    "integrator": "leak",
    "handshake": "trip",
    "request lines": "reqline",
    "wake-up hold": "hold",
    "injector": "injleak",
}


def _value(value) -> str:
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return repr(value)


def write_config(path: Path) -> None:
    project = tomllib.loads(CONFIG.read_text(encoding="utf-8"))
    by_name = {bench["name"]: bench for bench in project.get("bench", [])}
    missing = [name for name in BENCHES.values() if name not in by_name]
    if missing:
        raise SystemExit(f"crossings: benches missing from {CONFIG.name}: {', '.join(missing)}")

    lines = [
        'kind = "models"',
        'kit = "ihp-sg13g2"',
        "",
        "[models]",
        'no_liberty = "block benches at the crossings only, outside sign-off"',
        "",
        "[library]",
        f"cells = {_value(project['library']['cells'])}",
        f"schematic = {_value(project['library']['schematic'])}",
        "",
        "[spice]",
        f"options = {_value(project['spice']['options'])}",
    ]
    for name, corner in CROSSINGS.items():
        lines += [
            "",
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{corner["process"]}"',
            f"vdd = {corner['vdd']}",
            f"temp = {corner['temp']}",
            f'res = "{corner["passives"]}"',
            f'cap = "{corner["passives"]}"',
            f'hbt = "{corner["passives"]}"',
        ]
    for name in BENCHES.values():
        lines += ["", "[[bench]]"]
        lines += [f"{key} = {_value(value)}" for key, value in by_name[name].items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", help="folder for the configuration and runs")
    arguments = parser.parse_args(argv)
    folder = ROOT / arguments.out
    config = folder / "crossings.toml"
    write_config(config)

    failed = 0
    report = ["| Block | Bench | Crossing | Figures |", "|---|---|---|---|"]
    for block, bench in BENCHES.items():
        for corner in CROSSINGS:
            result = subprocess.run(
                ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
                 "--out", str((folder / f"{bench}_{corner}").relative_to(ROOT))],
                cwd=ROOT, capture_output=True, text=True,
            )
            text = (result.stdout + result.stderr).strip().splitlines()
            first = text[0] if text else "no output"
            if result.returncode != 0 or "not measured" in first or "exited with" in first:
                failed += 1
            figures = first.split(":", 1)[1].strip() if ":" in first else first
            report.append(f"| {block} | {bench} | {corner} | {figures} |")
            print(f"{bench} {corner}: {figures}", flush=True)
    (folder / "results.md").write_text("\n".join(report) + "\n", encoding="utf-8")
    print(f"crossings: table in {(folder / 'results.md').relative_to(ROOT)}, {failed} runs gave no figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
