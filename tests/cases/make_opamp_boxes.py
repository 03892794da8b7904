"""Lay out a spread of op-amp designs with the block's layout script and write their drawn boxes to BLOCK_boxes.toml.

Run with the project's venv, with PDK_ROOT set and KLayout on PATH:

    .venv/bin/python tests/cases/make_opamp_boxes.py
    .venv/bin/python tests/cases/make_opamp_boxes.py --block opamp_fc
"""

import argparse
import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

from klasize import kit, optimize
from klasize.blocks import OP_AMPS

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "tests/cases/make_opamp_boxes.py"
BOX = re.compile(r"wrote .*: ([0-9.]+) x ([0-9.]+) um")

POOL = 200
DRAWN = 16


def cc_over_rows(design):
    """Cc's side less the tallest fingers of the folded cascode's rows, large where Cc sets the height."""
    def tallest(*names):
        return max(design.mos(name).finger for name in names)

    rows = (tallest("M5", "M8", "M17", "M19", "M7") + tallest("M1", "M2", "M15", "M16", "M13", "M14", "M21")
            + max(tallest("M11", "M12"), design.mos("M6").finger + tallest("M9", "M10", "M18", "M22", "M20")))
    return design.cc_w - rows


# an even draw seldom reaches the long mirror, the wide M6, the tall cascodes or a Cc above short rows, so
# the rest of the pool gives the largest of each: size and count
EXTREMES = {
    "opamp": [(lambda design: design.mos("M3").l, 3), (lambda design: design.mos("M6").w, 3)],
    "opamp_fc": [(lambda design: design.mos("M11").w, 3), (lambda design: design.mos("M6").w, 3), (cc_over_rows, 3)],
}


def sampled(block, hand, seed):
    """POOL designs drawn evenly from the block's search space, as optimize.sample_designs draws them."""
    generator = random.Random(seed)
    return [block.design_from(optimize.sample_params(block.SPACE, generator), hand.ibias_range_ua)
            for _index in range(POOL)]


def chosen_designs(block, seed):
    hand = block.load(ROOT / f"designs/{block.BLOCK}.hand.toml")
    committed = block.load(ROOT / f"designs/{block.BLOCK}.toml")
    pool = [(f"sample-{index:03d}", design) for index, design in enumerate(sampled(block, hand, seed), start=1)]
    chosen, rest = pool[:DRAWN], pool[DRAWN:]
    for size, count in EXTREMES[block.BLOCK]:
        largest = sorted(rest, key=lambda item: -size(item[1]))[:count]
        taken = {label for label, _design in largest}
        rest = [item for item in rest if item[0] not in taken]
        chosen += largest
    return [("committed", committed), ("hand", hand)] + chosen


def draw(block, design, folder):
    """The drawn box (width, height) in um, or the layout run's error."""
    folder.mkdir(parents=True, exist_ok=True)
    design_file = folder / "design.toml"
    design_file.write_text(block.dump(design, GENERATOR))
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT,
               KLAYOUT_PATH=str(kit.klayout_dir()), TMPDIR=str(folder))
    command = ["klayout", "-zz", "-r", str(ROOT / f"layout/{block.BLOCK}.py"),
               "-rd", f"design={design_file}", "-rd", f"out={folder / f'{block.BLOCK}.gds'}"]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    match = BOX.fullmatch(lines[-1].strip()) if lines else None
    if result.returncode == 0 and match:
        return (float(match.group(1)), float(match.group(2))), ""
    # klayout ends its report with the traceback's frames, so the ERROR line carries the message
    output = [line.strip() for line in (result.stderr + result.stdout).splitlines() if line.strip()]
    errors = [line for line in output if line.startswith("ERROR:")] or output[-1:]
    return None, errors[0] if errors else f"klayout exited with {result.returncode}"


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
    parser.add_argument("--block", choices=sorted(OP_AMPS), default="opamp")
    parser.add_argument("--seed", type=int, default=3)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--work", type=Path)
    args = parser.parse_args()
    block = OP_AMPS[args.block]
    out = args.out or ROOT / f"tests/cases/{block.BLOCK}_boxes.toml"
    work = args.work or ROOT / f"build/tmp/{block.BLOCK}_boxes"

    # the default block is left out of the command, which keeps opamp_boxes.toml as it was written
    command = GENERATOR if block.BLOCK == "opamp" else f"{GENERATOR} --block {block.BLOCK}"
    lines = [
        f"# written by {command} --seed {args.seed}",
        f"# boxes drawn by layout/{block.BLOCK}.py with {klayout_version()} on {kit.KIT}",
        "",
    ]
    failures = 0
    for name, design in chosen_designs(block, args.seed):
        params = block.params_of(design)
        rebuilt = block.design_from(params, design.ibias_range_ua)
        if rebuilt.devices != design.devices or (rebuilt.rz_w, rebuilt.rz_l, rebuilt.cc_w, rebuilt.cc_l) != (
                design.rz_w, design.rz_l, design.cc_w, design.cc_l):
            raise SystemExit(f"{name}: the search parameters do not rebuild the design")
        box, error = draw(block, rebuilt, work / name)
        failures += box is None
        print(f"{name}: {f'{box[0]} x {box[1]} um' if box else 'failed: ' + error}", file=sys.stderr)
        lines += case_lines(name, params, box, error)

    out.write_text("\n".join(lines))
    print(f"wrote {out}: {failures} failed layout runs", file=sys.stderr)


if __name__ == "__main__":
    main()
