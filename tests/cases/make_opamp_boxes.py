"""Lay out a spread of op-amp designs with layout/opamp.py and write their drawn boxes to opamp_boxes.toml.

Run with the project's venv, with PDK_ROOT set and KLayout on PATH:

    .venv/bin/python tests/cases/make_opamp_boxes.py
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from klasize import kit, optimize
from klasize.blocks import opamp

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "tests/cases/make_opamp_boxes.py"
BOX = re.compile(r"wrote .*: ([0-9.]+) x ([0-9.]+) um")

POOL = 200
DRAWN = 16
LONGEST_MIRROR = 3
WIDEST_OUTPUT = 3


def chosen_designs(seed):
    hand = opamp.load(ROOT / "designs/opamp.hand.toml")
    committed = opamp.load(ROOT / "designs/opamp.toml")
    pool = [(f"sample-{index:03d}", design)
            for index, design in enumerate(optimize.sample_designs(hand, POOL + 1, seed)[1:], start=1)]
    drawn, rest = pool[:DRAWN], pool[DRAWN:]

    # an even draw seldom reaches the long mirror or the wide M6, so the rest of the pool gives its extremes
    mirror = sorted(rest, key=lambda item: -item[1].mos("M3").l)[:LONGEST_MIRROR]
    taken = {name for name, _design in mirror}
    rest = [item for item in rest if item[0] not in taken]
    output = sorted(rest, key=lambda item: -item[1].mos("M6").w)[:WIDEST_OUTPUT]
    return [("committed", committed), ("hand", hand)] + drawn + mirror + output


def draw(design, folder):
    """The drawn box (width, height) in um, or the layout run's error."""
    folder.mkdir(parents=True, exist_ok=True)
    design_file = folder / "design.toml"
    design_file.write_text(opamp.dump(design, GENERATOR))
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT,
               KLAYOUT_PATH=str(kit.klayout_dir()), TMPDIR=str(folder))
    command = ["klayout", "-zz", "-r", str(ROOT / "layout/opamp.py"),
               "-rd", f"design={design_file}", "-rd", f"out={folder / 'opamp.gds'}"]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    match = BOX.fullmatch(lines[-1].strip()) if lines else None
    if result.returncode == 0 and match:
        return (float(match.group(1)), float(match.group(2))), ""
    errors = [line for line in (result.stderr + result.stdout).splitlines() if line.strip()]
    return None, errors[-1].strip() if errors else f"klayout exited with {result.returncode}"


def klayout_version():
    result = subprocess.run(["klayout", "-v"], capture_output=True, text=True)
    return result.stdout.strip() or "KLayout of unknown version"


def case_lines(name, params, box, error):
    lines = ["[[case]]", f"name = {json.dumps(name)}"]
    if box is None:
        lines.append(f"error = {json.dumps(error)}")
    else:
        lines += [f"width_um = {box[0]}", f"height_um = {box[1]}"]
    lines += ["", "[case.params]"]
    lines += [f"{key} = {value!r}" for key, value in params.items()]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=3)
    parser.add_argument("--out", type=Path, default=ROOT / "tests/cases/opamp_boxes.toml")
    parser.add_argument("--work", type=Path, default=ROOT / "build/tmp/opamp_boxes")
    args = parser.parse_args()

    lines = [
        f"# written by {GENERATOR} --seed {args.seed}",
        f"# boxes drawn by layout/opamp.py with {klayout_version()} on {kit.KIT}",
        "",
    ]
    failures = 0
    for name, design in chosen_designs(args.seed):
        params = opamp.params_of(design)
        rebuilt = opamp.design_from(params, design.ibias_range_ua)
        if rebuilt.devices != design.devices or (rebuilt.rz_w, rebuilt.rz_l, rebuilt.cc_w, rebuilt.cc_l) != (
                design.rz_w, design.rz_l, design.cc_w, design.cc_l):
            raise SystemExit(f"{name}: the search parameters do not rebuild the design")
        box, error = draw(rebuilt, args.work / name)
        failures += box is None
        print(f"{name}: {f'{box[0]} x {box[1]} um' if box else 'failed: ' + error}", file=sys.stderr)
        lines += case_lines(name, params, box, error)

    args.out.write_text("\n".join(lines))
    print(f"wrote {args.out}: {failures} failed layout runs", file=sys.stderr)


if __name__ == "__main__":
    main()
