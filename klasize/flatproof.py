import itertools
import json
import math
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import flat, ngspice, optimize, spec
from .blocks import biasgen_sizer
from .blocks import biasgen, opamp

SEED = 1


def candidates(block):
    """The committed design and one candidate drawn from the block's search space, with their labels."""
    if block is opamp:
        start = opamp.load("designs/opamp.hand.toml")
        drawn = optimize.sample_designs(start, 2, SEED)[1]
    else:
        start = biasgen.load("designs/biasgen.hand.toml")
        drawn = biasgen_sizer.design_from(optimize.sample_params(biasgen_sizer.SPACE, random.Random(SEED)), start)
    return [("committed", block.load(f"designs/{block.BLOCK}.toml")), (f"drawn with seed {SEED}", drawn)]


def points(limits, bench):
    """Every locked corner at each temperature and supply that a row of the bench names, then the crossings."""
    combos = {(None, None)}
    for row in limits.rows:
        if row.bench == bench and ("temp" in row.at or "vdd" in row.at):
            combos = set(itertools.product(row.at.get("temp", [None]), row.at.get("vdd", [None])))
    result = []
    for corner in limits.corners:
        for temp, vdd in sorted(combos, key=lambda combo: (str(combo[0]), str(combo[1]))):
            point = dict(corner)
            point["temp"] = corner["temp"] if temp is None else float(temp)
            point["vdd"] = corner["vdd"] if vdd is None else float(vdd)
            point["label"] = f"{corner['name']} {point['temp']:g}C {point['vdd']:g}V"
            result.append(point)
    names = {corner["name"] for corner in limits.corners}
    for crossing in spec.CROSSINGS:
        if crossing["name"] not in names:
            result.append(dict(crossing, label=f"{crossing['name']} {crossing['temp']:g}C {crossing['vdd']:g}V"))
    return result


def cases(blocks=(opamp, biasgen)):
    """(block, design label, design, bench, point) of every run that the proof makes on each path."""
    out = []
    for block in blocks:
        limits = spec.read(f"signoff/{block.BLOCK}.limits.toml")
        for label, design in candidates(block):
            for bench in block.BENCHES:
                for point in points(limits, bench):
                    out.append((block, label, design, bench, point))
    return out


def run(work, workers=2, blocks=(opamp, biasgen)):
    """Each case on the kit's subcircuits and on the flat path; rows of (block, bench, runs, worst, where)."""
    work = Path(work)
    libraries = {"kit": flat.Library(flat=False),
                 "flat": flat.Library(work / "models", generator="klasize prove-flat", proof=None)}
    jobs = cases(blocks)

    def one(numbered):
        number, (block, label, design, bench, point) = numbered
        cells = block.netlist(design, generator="klasize prove-flat")
        printed = {}
        for name, library in libraries.items():
            deck = ngspice.with_header(block.BENCHES[bench].deck(), library.header(point, cells))
            result = ngspice.run(deck, work / f"{number:04d}_{name}")
            if result.failures:
                return block, bench, math.inf, f"{label} {point['label']} on the {name} path: {result.failures[0]}"
            printed[name] = result.figures
        worst, where = flat.compare(printed["kit"], printed["flat"])
        shown = f"{where}, kit against flat" if where else "every figure equal"
        return block, bench, worst, f"{label} design at {point['label']}, {shown}"

    rows = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for block, bench, worst, where in pool.map(one, enumerate(jobs)):
            key = (block.BLOCK, bench)
            runs, least, at = rows.get(key, (0, -1.0, ""))
            rows[key] = (runs + 1, worst, where) if worst > least else (runs + 1, least, at)
    return [(block, bench, runs, worst, where) for (block, bench), (runs, worst, where) in rows.items()]


def record(rows, stamp, command):
    """Text of the proof file: the kit's fingerprint and the largest difference of each bench."""
    worst = max(row[3] for row in rows)
    lines = [
        f"# written by {command}: the flat model path against the kit's own subcircuits",
        "",
        "[[kit]]",
        f'fingerprint = "{stamp}"',
        f"files = [{', '.join(repr(name) for name in flat.SOURCES)}]",
        f"worst_percent = {100 * worst:.6g}",
        f"runs = {sum(row[2] for row in rows)}",
        "",
    ]
    for block, bench, runs, difference, where in rows:
        lines += ["[[kit.bench]]", f'block = "{block}"', f'bench = "{bench}"', f"runs = {runs}",
                  f"worst_percent = {100 * difference:.6g}", f"worst_at = {json.dumps(where)}", ""]
    return "\n".join(lines)


def command(args):
    stamp = flat.fingerprint()
    rows = run(args.work, args.workers)
    for block, bench, runs, worst, where in rows:
        print(f"{block:8s} {bench:8s} {runs:4d} runs, largest difference {100 * worst:.3g} percent ({where})")
    text = record(rows, stamp, "klasize prove-flat")
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    worst = max(row[3] for row in rows)
    if not worst <= flat.TOLERANCE_PERCENT / 100:
        print(f"klasize: the flat path differs from the kit by {100 * worst:.3g} percent, more than "
              f"{flat.TOLERANCE_PERCENT}; the runner will use the kit's own subcircuits on this kit", file=sys.stderr)
        return 1
    return 0


def register(subparsers):
    sub = subparsers.add_parser("prove-flat", help="every bench of both blocks on the flat path against the kit")
    sub.add_argument("--work", default="build/prove-flat")
    sub.add_argument("--out", default=str(flat.PROOF))
    sub.add_argument("--workers", type=int, default=2)
    sub.set_defaults(run=command)
