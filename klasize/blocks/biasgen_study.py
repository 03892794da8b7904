import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

from .. import kit, ngspice, spec
from . import biasgen

TARGET_UA = 10.0
TOLERANCE_UA = 0.02
STEPS = 8
MAX_RUNS_AT_ONCE = 2
STRONG_UNITS = (2, 4, 8, 16, 32, 64)
STRONG_NMOS = (0.5, 2)
RPPD_WIDTH_UM = 0.5
# a core left in its zero state prints picoamps, far below any current a centred core gives
STUCK_UA = 1.0
# R2 steps of the committed design, over its own length
R2_STEPS = (0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.5)
R2_LENGTH = re.compile(r"^(XR2_\S+\s.*\bl=)(\S+?)u\s*$", re.M | re.I)


class StudyError(Exception):
    pass


@dataclass
class Core:
    """A plain beta multiplier: diode M1, M2 of K repeated units with Rs in its source, PMOS mirror."""
    name: str
    nmos: tuple
    units: int
    pmos: tuple
    rs_length_um: float
    exponent: float

    cell = "core"
    ports = ("IOUT", "VDD", "VSS")
    outputs = ("IOUT",)

    def knob(self):
        return f"Rs {self.rs_length_um:g} um"

    def subckt(self):
        nw, nl = self.nmos
        pw, pl = self.pmos
        lines = [".subckt core IOUT VDD VSS",
                 f"XM1 nbias nbias VSS VSS sg13_lv_nmos w={nw:g}u l={nl:g}u ng=1"]
        lines += [f"XM2_{k + 1} pbias nbias ns VSS sg13_lv_nmos w={nw:g}u l={nl:g}u ng=1" for k in range(self.units)]
        lines += [f"XM3 nbias pbias VDD VDD sg13_lv_pmos w={pw:g}u l={pl:g}u ng=1",
                  f"XM4 pbias pbias VDD VDD sg13_lv_pmos w={pw:g}u l={pl:g}u ng=1",
                  f"XM5 IOUT pbias VDD VDD sg13_lv_pmos w={pw:g}u l={pl:g}u ng=1",
                  f"XRS ns VSS VSS rppd w={RPPD_WIDTH_UM:g}u l={self.rs_length_um:g}u",
                  ".ends core"]
        return "\n".join(lines) + "\n"

    def rs_kohm(self, corner="typ"):
        return kit.rppd_ohm(RPPD_WIDTH_UM, self.rs_length_um, corner) / 1e3


def weak_core():
    return Core("weak inversion, K = 8", nmos=(40, 1), units=8, pmos=(8, 2), rs_length_um=13, exponent=1)


def strong_core(units):
    # the square law at about 350 uA/V2 a square gives the first Rs, and centring does the rest
    width, length = STRONG_NMOS
    beta = 350e-6 * width / length
    ohm = math.sqrt(2 * (1 - 1 / math.sqrt(units)) ** 2 / (beta * TARGET_UA * 1e-6))
    return Core(f"strong inversion, K = {units}", nmos=STRONG_NMOS, units=units, pmos=(8, 2),
                rs_length_um=kit.snap(ohm / kit.RPPD_SHEET["typ"] * RPPD_WIDTH_UM), exponent=2)


@dataclass
class Summed:
    """The committed reference read from its netlist, with the length of the R2 segments as its one knob."""
    name: str
    text: str
    ports: tuple
    r2_length_um: float

    cell = biasgen.BLOCK

    @property
    def outputs(self):
        return tuple(port for port in self.ports if port.startswith("IOUT"))

    def knob(self):
        return f"R2 {self.r2_length_um:g} um a segment"

    def subckt(self):
        return R2_LENGTH.sub(lambda found: f"{found.group(1)}{self.r2_length_um:g}u", self.text)


def summed_design(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: netlist is missing")
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{biasgen.BLOCK}\s+(.+)$", text, re.M | re.I)
    if not found:
        raise StudyError(f"{path}: no .subckt {biasgen.BLOCK} line")
    ports = tuple(found.group(1).split())
    # the bench holds only these ports, so a netlist with more would be driven wrongly
    others = [port for port in ports if port not in ("VDD", "VSS") and not port.startswith("IOUT")]
    if others or "VDD" not in ports or "VSS" not in ports or not any(port.startswith("IOUT") for port in ports):
        raise StudyError(f"{path}: ports {' '.join(ports)}; the study's bench takes IOUT ports, VDD and VSS only")
    try:
        lengths = {float(length) for _, length in R2_LENGTH.findall(text)}
    except ValueError:
        raise StudyError(f"{path}: an R2 segment length cannot be read") from None
    if len(lengths) != 1:
        raise StudyError(f"{path}: expected R2 segments of one length, read {sorted(lengths)}")
    return Summed("summed PTAT and CTAT (committed design)", text, ports, lengths.pop())


def r2_scan(design):
    return [replace(design, r2_length_um=kit.snap(design.r2_length_um * factor)) for factor in R2_STEPS]


# points of the iout row

def points(limits, corners=None):
    row = limits.row("iout")
    try:
        temps, supplies = row.at["temp"], row.at["vdd"]
    except KeyError as error:
        raise StudyError(f"{limits.path}: iout row has no {error.args[0]} list") from None
    return [dict(corner, temp=float(temp), vdd=float(vdd))
            for corner in (limits.corners if corners is None else corners) for temp in temps for vdd in supplies]


def crossings(limits):
    """The MOS corner of each paired locked corner with the passives of the other."""
    for corner in limits.corners:
        for key in ("name", "process", "res", "cap"):
            if key not in corner:
                raise StudyError(f"{limits.path}: corner {corner.get('name', '?')} has no {key}")
    paired = [corner for corner in limits.corners if corner["res"] != "typ"]
    result = [{"name": f"{mos['process']}_{passive['res']}", "process": mos["process"],
               "res": passive["res"], "cap": passive["cap"]}
              for mos in paired for passive in paired
              if passive["process"] != mos["process"] and passive["res"] != mos["res"]]
    if not result:
        raise StudyError(f"{limits.path}: no two locked corners pair their MOS and resistor corners the other way")
    return result


def crossing_points(limits):
    return points(limits, crossings(limits))


def label(point):
    return f"{point['name']} {point['temp']:g} C {point['vdd']:g} V"


def folder_name(point):
    return f"{point['name']}_{point['temp']:g}C_{point['vdd']:g}V".replace("-", "m")


# one point

def figure(port):
    return f"{port.lower()}_ua"


def deck(core, point):
    lines = ["beta multiplier outputs into 0.55 V (generated by klasize study biasgen)",
             "Vdd vdd 0 dc {vdd}",
             "Vss vss 0 0"]
    lines += [f"Vload_{port.lower()} {port.lower()} 0 dc {biasgen.LOAD_V}" for port in core.outputs]
    lines += [f"xdut {' '.join(port.lower() for port in core.ports)} {core.cell}",
              # op alone can settle in the zero-current state, so the start is placed near the running one
              ".nodeset v(xdut.nbias)=0.5 v(xdut.pbias)={vdd-0.6}",
              ".control",
              "op"]
    for port in core.outputs:
        lines += [f"let {figure(port)} = i(Vload_{port.lower()})*1e6", f"print {figure(port)}"]
    lines += [".endc", ".end", ""]
    return ngspice.with_header("\n".join(lines), kit.corner_header(point) + core.subckt())


def current(result, name="iout_ua"):
    value = ngspice.expect(result, [name])[name]
    if isinstance(value, list):
        raise ngspice.SimulationError(f"expected one {name} line, read {len(value)}")
    if value < STUCK_UA:
        raise ngspice.SimulationError(f"{name} = {value:g}: the core is in its zero state")
    return value


def output_currents(core, point, result):
    """(label, uA) of each output, with the port in the label where the design has several."""
    if len(core.outputs) == 1:
        return [(label(point), current(result, figure(core.outputs[0])))]
    return [(f"{label(point)} {port}", current(result, figure(port))) for port in core.outputs]


def sweep(core, run_points, folder, workers=MAX_RUNS_AT_ONCE):
    folder = Path(folder)

    def one(point):
        where = folder / folder_name(point)
        try:
            return output_currents(core, point, ngspice.run(deck(core, point), where))
        except ngspice.SimulationError as error:
            raise ngspice.SimulationError(f"{where}: {error}") from None

    with ThreadPoolExecutor(max_workers=max(1, min(workers, MAX_RUNS_AT_ONCE))) as pool:
        return [pair for pairs in pool.map(one, run_points) for pair in pairs]


# lowest, highest and centring

def extremes(currents):
    """The lowest and highest (label, uA) pairs."""
    if not currents:
        raise StudyError("no output currents to compare")
    for where, value in currents:
        if not math.isfinite(value):
            raise StudyError(f"{where}: output current {value} is not finite")
    return min(currents, key=lambda pair: pair[1]), max(currents, key=lambda pair: pair[1])


def next_length(length, lowest, highest, exponent, target=TARGET_UA):
    """Rs length that moves the middle of lowest and highest to the target, with I going as Rs^-exponent."""
    middle = (lowest + highest) / 2
    return kit.snap(length * (middle / target) ** (1 / exponent))


def slope(steps, fallback):
    """The exponent seen between the last two steps, or the fallback when it can't be read."""
    if len(steps) < 2:
        return fallback
    before, after = steps[-2], steps[-1]
    if before.length == after.length or before.middle <= 0 or after.middle <= 0:
        return fallback
    exponent = math.log(before.middle / after.middle) / math.log(after.length / before.length)
    return exponent if 0.3 < exponent < 4 else fallback


@dataclass
class Step:
    length: float
    currents: list

    @property
    def lowest(self):
        return extremes(self.currents)[0]

    @property
    def highest(self):
        return extremes(self.currents)[1]

    @property
    def middle(self):
        return (self.lowest[1] + self.highest[1]) / 2

    @property
    def ratio(self):
        return self.highest[1] / self.lowest[1]


def centre(core, run_points, folder, workers=MAX_RUNS_AT_ONCE, report=print):
    steps = []
    length = core.rs_length_um
    for index in range(STEPS):
        trial = replace(core, rs_length_um=length)
        steps.append(Step(length, sweep(trial, run_points, Path(folder) / f"step{index}", workers)))
        lowest, highest = steps[-1].lowest, steps[-1].highest
        report(f"  step {index}: Rs {length:g} um ({trial.rs_kohm():.3f} kohm at typ sheet), "
               f"lowest {lowest[1]:.3f} uA, highest {highest[1]:.3f} uA, middle {steps[-1].middle:.3f} uA")
        if abs(steps[-1].middle - TARGET_UA) <= TOLERANCE_UA:
            return trial, steps
        length = next_length(length, lowest[1], highest[1], slope(steps, core.exponent))
    raise StudyError(f"{core.name}: middle {steps[-1].middle:.3f} uA after {STEPS} steps, not within "
                     f"{TOLERANCE_UA} uA of {TARGET_UA} uA")


def least_ratio(results):
    """The (design, steps) whose last step has the least highest/lowest ratio."""
    if not results:
        raise StudyError("no attempts to compare")
    return min(results, key=lambda pair: pair[1][-1].ratio)


def part(currents, corners):
    """The output currents at the given corners."""
    names = {corner["name"] for corner in corners}
    chosen = [pair for pair in currents if pair[0].split(" ", 1)[0] in names]
    if not chosen:
        raise StudyError(f"no output currents at {', '.join(sorted(names))}")
    return chosen


def held(row, currents):
    """True when every current is inside the row's limits."""
    lowest, highest = extremes(currents)
    return row.holds(lowest[1]) and row.holds(highest[1])


def value_at(currents, where):
    found = [value for name, value in currents if name == where]
    if len(found) != 1:
        raise StudyError(f"{len(found)} output currents at {where}, expected one")
    return found[0]


def drift(limits, currents):
    """Hottest over coldest output current at the typical corner and its own supply."""
    typical = next(corner for corner in limits.corners if corner["process"] == "tt")
    temps = [float(temp) for temp in limits.row("iout").at["temp"]]
    hot = value_at(currents, label(dict(typical, temp=max(temps))))
    cold = value_at(currents, label(dict(typical, temp=min(temps))))
    return hot / cold


# command

def summary(limits, core, step):
    row = limits.row("iout")
    (low_at, low), (high_at, high) = step.lowest, step.highest
    met = "met" if row.holds(low) and row.holds(high) else "not met"
    return (f"  {core.name}, Rs {core.rs_length_um:g} um: lowest {low:.2f} uA at {low_at}, "
            f"highest {high:.2f} uA at {high_at}, ratio {step.ratio:.3f}, "
            f"tt hot/cold {drift(limits, step.currents):.3f}, iout row {row.min:g} to {row.max:g} uA {met}")


def span(currents):
    (low_at, low), (high_at, high) = extremes(currents)
    return f"{low:.2f} uA at {low_at} to {high:.2f} uA at {high_at}, ratio {high / low:.3f}"


def crossing_summary(limits, design, step):
    row = limits.row("iout")
    count = len(points(limits)) + len(crossing_points(limits))
    met = "held" if held(row, step.currents) else "not held"
    return "\n".join([
        f"  {design.name}, {design.knob()}",
        f"    locked: {span(part(step.currents, limits.corners))}",
        f"    crossings: {span(part(step.currents, crossings(limits)))}",
        f"    all {count} points: {span(step.currents)}, middle {step.middle:.3f} uA, "
        f"iout row {row.min:g} to {row.max:g} uA {met}",
    ])


def plain_attempts(run_points, work, workers, report, summarise, scope=""):
    """Attempts 1 and 2, each core centred over run_points (scope names them in the report); the strong cores."""
    report(f"attempt 1, {weak_core().name}, centred{scope}")
    weak, steps = centre(weak_core(), run_points, work / "weak", workers, report)
    report(summarise(weak, steps[-1]))

    report(f"attempt 2, strong inversion, K scanned, each centred{scope}")
    strong = []
    for units in STRONG_UNITS:
        report(strong_core(units).name)
        strong.append(centre(strong_core(units), run_points, work / f"strong_k{units}", workers, report))
    for core, steps in strong:
        report(summarise(core, steps[-1]))
    kept, steps = least_ratio(strong)
    report(f"kept, least ratio{scope}:")
    report(summarise(kept, steps[-1]))
    return strong


def run_crossings(limits, netlist, work, workers=MAX_RUNS_AT_ONCE, report=print):
    row = limits.row("iout")
    locked, crossed = points(limits), crossing_points(limits)
    together = locked + crossed
    summed = summed_design(netlist)
    work = Path(work)
    report(f"{len(locked)} locked and {len(crossed)} crossing points "
           f"({', '.join(corner['name'] for corner in crossings(limits))}), window ratio {row.max / row.min:.3f}")

    plain_attempts(together, work, workers, report, partial(crossing_summary, limits), " over all points")

    report(f"attempt 3, {summed.name} from {netlist}, R2 scanned")
    scan = []
    for design in r2_scan(summed):
        folder = work / f"summed_r2_{design.r2_length_um:g}um"
        scan.append((design, [Step(design.r2_length_um, sweep(design, together, folder, workers))]))
        report(crossing_summary(limits, design, scan[-1][1][-1]))
    kept, steps = least_ratio(scan)
    report("kept, least ratio over all points:")
    report(crossing_summary(limits, kept, steps[-1]))


def run(limits, work, workers=MAX_RUNS_AT_ONCE, report=print):
    row = limits.row("iout")
    run_points = points(limits)
    work = Path(work)
    report(f"{len(run_points)} points, window ratio {row.max / row.min:.3f}")

    return plain_attempts(run_points, work, workers, report, partial(summary, limits))


def command(args):
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    path = work / "report.txt"
    path.write_text("")

    def report(text):
        print(text, flush=True)
        with path.open("a") as handle:
            handle.write(text + "\n")

    try:
        limits = spec.read(args.limits)
        if args.crossings:
            run_crossings(limits, args.netlist, work, args.workers, report)
        else:
            run(limits, work, args.workers, report)
    except StudyError as error:
        print(f"klasize: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


def register(subparsers):
    sub = subparsers.add_parser("study", help="the reference's iout study, weak and strong inversion beta multipliers")
    sub.add_argument("block", choices=[biasgen.BLOCK])
    sub.add_argument("--limits", default="signoff/biasgen.limits.toml")
    sub.add_argument("--work", default="build/study-biasgen")
    sub.add_argument("--workers", type=int, default=MAX_RUNS_AT_ONCE, help=f"runs at once, at most {MAX_RUNS_AT_ONCE}")
    sub.add_argument("--crossings", action="store_true",
                     help="centre and judge over the locked and crossing points, and scan R2 of the committed design")
    sub.add_argument("--netlist", default="cells/biasgen.spice", help="the committed design's schematic, with --crossings")
    sub.set_defaults(run=command)
