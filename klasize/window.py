import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice
from .blocks import OP_AMPS, opamp

# input common-mode sweep of the datasheet, about VDD/2
STEP_V = 0.025
SPAN_V = 0.45
BENCHES = ["loop", "dc"]
# binding rows that a single run judges, by bench figure; the offset sigma needs samples and is left out
ROWS = {"gain": "gain_db", "gbw": "gbw_mhz", "pm": "pm_deg", "idd": "idd_ua"}

LINE = re.compile(r"^(?P<corner>\S+)\s+(?P<dvcm>\S+)\s+(?P<figure>\w+)\s+(?P<value>\S+)$")


class WindowError(Exception):
    pass


def offsets(step=STEP_V, span=SPAN_V):
    """Offsets from VDD/2, on the step, from -span to span."""
    count = int(round(span / step))
    return [round(index * step, 6) for index in range(-count, count + 1)]


def holds(limits, figures):
    """Whether every row of ROWS holds on one run's figures; a missing figure does not hold."""
    for name, figure in ROWS.items():
        row = limits.row(name)
        value = figures.get(figure)
        if value is None or not math.isfinite(value) or not row.holds(value):
            return False
    return True


def span(limits, corner, vdd, sweep, expected=None):
    """The span of VCM about VDD/2 over which every row holds, as (low, high) in V, or None if it fails at VDD/2.

    sweep maps each offset to the figures of its runs. The span grows outward from the centre over the
    expected offsets and ends at the last one before the first that fails or was not run.
    """
    expected = sorted(offsets() if expected is None else expected)
    if 0.0 not in sweep:
        raise WindowError(f"{corner}: the sweep has no run at VDD/2")
    if not holds(limits, sweep[0.0]):
        return None
    centre = expected.index(0.0)
    low = high = 0.0
    for offset in expected[centre + 1:]:
        if offset not in sweep or not holds(limits, sweep[offset]):
            break
        high = offset
    for offset in reversed(expected[:centre]):
        if offset not in sweep or not holds(limits, sweep[offset]):
            break
        low = offset
    return vdd / 2 + low, vdd / 2 + high


def narrowest(spans):
    """The corner whose span is the narrowest, with its span; a corner with no span is narrowest of all."""
    if not spans:
        raise WindowError("no corner was swept")
    return min(spans.items(), key=lambda item: (-1.0 if item[1] is None else item[1][1] - item[1][0], item[0]))


def read(path):
    """Figures of a sweep file written by write(): corner, offset, figure and value on each line."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"{path} is missing")
    sweeps = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise WindowError(f"{path}:{number}: cannot read {line!r}")
        try:
            offset, value = float(match["dvcm"]), float(match["value"])
        except ValueError:
            raise WindowError(f"{path}:{number}: cannot read {line!r}") from None
        sweeps.setdefault(match["corner"], {}).setdefault(round(offset, 6), {})[match["figure"]] = value
    if not sweeps:
        raise WindowError(f"{path} holds no sweep")
    return sweeps


def write(path, sweeps, command):
    lines = [f"# written by {command}: loop and dc benches with the input at VDD/2 + dvcm"]
    for corner, sweep in sweeps.items():
        for offset in sorted(sweep):
            for figure, value in sweep[offset].items():
                lines.append(f"{corner} {offset:g} {figure} {value:.7g}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(corners, netlist, folder, workers=2, step=STEP_V, extent=SPAN_V, block=opamp):
    """The loop and dc benches at every corner and offset on one netlist; a failed run is left out."""
    folder = Path(folder)
    jobs = [(corner, offset, bench) for corner in corners for offset in offsets(step, extent) for bench in BENCHES]

    def one(job):
        corner, offset, bench = job
        deck = block.BENCHES[bench].deck().replace(".param dvcm=0\n", f".param dvcm={offset:g}\n")
        deck = ngspice.with_header(deck, block.header(corner, netlist))
        where = folder / f"{corner['name']}_{offset:+.3f}_{bench}"
        try:
            return job, ngspice.expect(ngspice.run(deck, where), block.BENCHES[bench].figures)
        except ngspice.SimulationError:
            return job, None

    sweeps = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for (corner, offset, bench), figures in pool.map(one, jobs):
            if figures is not None:
                sweeps.setdefault(corner["name"], {}).setdefault(offset, {}).update(figures)
    return sweeps


def command(args):
    from . import spec

    block = OP_AMPS[args.block]
    limits = spec.read(args.limits or f"signoff/{block.BLOCK}.limits.toml")
    netlist = args.netlist or f"build/extracted/{block.BLOCK}.spice"
    out = args.out or f"build/window/{block.BLOCK}.txt"
    sweeps = run(limits.corners, netlist, Path(args.work or f"build/window/{block.BLOCK}/runs"), args.workers,
                 block=block)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    write(out, sweeps, f"klasize window {block.BLOCK} --netlist {netlist}")
    spans = {}
    for corner in limits.corners:
        if corner["name"] not in sweeps:
            raise WindowError(f"no run of the sweep came back at {corner['name']}")
        spans[corner["name"]] = span(limits, corner["name"], corner["vdd"], sweeps[corner["name"]])
        found = spans[corner["name"]]
        shown = "none" if found is None else f"{found[0]:.3f} to {found[1]:.3f} V ({1000 * (found[1] - found[0]):.0f} mV)"
        print(f"{corner['name']:8s} {shown}")
    name, found = narrowest(spans)
    print(f"narrowest at {name}: " + ("no range" if found is None else f"{found[0]:.3f} to {found[1]:.3f} V"))
    print(f"wrote {out}")
    return 0 if found is not None else 1


def register(subparsers):
    sub = subparsers.add_parser("window", help="the op-amp's input range at each locked corner, from a VCM sweep")
    sub.add_argument("block", choices=list(OP_AMPS))
    sub.add_argument("--limits", default=None, help="default signoff/BLOCK.limits.toml")
    sub.add_argument("--netlist", default=None, help="default build/extracted/BLOCK.spice")
    sub.add_argument("--work", default=None, help="default build/window/BLOCK/runs")
    sub.add_argument("--out", default=None, help="default build/window/BLOCK.txt")
    sub.add_argument("--workers", type=int, default=2)
    sub.set_defaults(run=command)
