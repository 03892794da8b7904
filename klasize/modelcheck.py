import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, ngspice, spec
from .blocks import OP_AMPS, opamp

# op-amps that check-model, mc and va take by name

DESIGNS = ["designs/{block}.toml", "designs/{block}.hand.toml"]
LIMITS = "signoff/{block}.limits.toml"
WORK = "build/check-model/{block}"
MAX_WORKERS = 2

RATIO_BOUND = 1.5
PZ_TOLERANCE = 0.2
PZ_BAND = 10.0
FIT_ERROR_MAX = 0.02

# three zeros and three poles, fitted over the whole sweep of the open-loop deck
# (10 Hz to 1 GHz). A0 and p1 need the low end. With Rz shorted the response also
# carries the mirror pole near 110 MHz and two more zeros up to 300 MHz, and the
# top decade is needed to tell them from gm6/Cc. A fit that stops at 100 MHz with
# a single zero lumps them into one zero about 1.5 times too low.
FIT_ZEROS = 3
FIT_POLES = 3
# the folded cascode's folding nodes and cascode mirror leave a fit of three zeros and
# three poles up to 100 percent off, so the order is raised one zero and one pole at a
# time until the fit lies within FIT_ERROR_MAX. The lowest such order is kept, because
# a higher one can split a pole into a pole-zero doublet and shift the second pole.
FIT_ORDER_MAX = 6

RZ_LINE = re.compile(r"^XRZ\s+(\S+)\s+(\S+)\s+VSS\s+rppd\b.*$", re.M)
CC_LINE = re.compile(r"^(XCC\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=)(\S+?)u(\s+l=)(\S+?)u(.*)$", re.M)

# the zero that belongs to Cc is told from the others by a second run with Cc
# 10 percent larger: gm6/Cc moves with it, while a zero of the first stage stays
# put. The step is kept small so that each zero is still nearest its own shift.
CC_FACTOR = 1.1
POLE_LINE = re.compile(r"^\s*pole\(\d+\)\s*=\s*(\S+?)\s*,\s*(\S+)\s*$", re.M)

JUDGED = ["gbw", "p2", "z"]
# model over fit, printed beside the judged ratios: p2 from gm6/C2 alone, and the folded cascode's
# Miller split without the folding-node pole
SHOWN = ["p2_simple", "p2_miller"]

# small-signal quantities of each MOS instance that the linear follower is built from.
# PSP's charge model is not reciprocal (cdg is not cgd), so the whole intrinsic
# matrix is read. Its cxy leave out the overlaps and junctions, which are read apart.
TERMINALS = "dgsb"
INTRINSIC = [f"c{x}{y}" for x in TERMINALS for y in TERMINALS if x != y]
LINEAR_QUANTITIES = ["gm", "gmb", "gds", "cgsol", "cgdol", "cjd", "cjs"] + INTRINSIC
# two-terminal capacitances that sit beside the intrinsic matrix
EXTRINSIC = {("g", "s"): "cgsol", ("d", "g"): "cgdol", ("d", "b"): "cjd", ("s", "b"): "cjs"}
# series resistance and capacitance of the kit's cap_cmim at the corner
CC_QUANTITIES = {"cc_ohm": "@r.xdut.xcc.r1[resistance]", "cc_farad": "@c.xdut.xcc.c1[capacitance]"}
# the transcapacitances are currents proportional to s v, taken from a 1 pF sensor per node
SENSE_FARAD = 1e-12
LINEAR_TOLERANCE = 0.02


class CheckError(Exception):
    pass


# blocks

def block_named(name):
    if name not in OP_AMPS:
        raise CheckError(f"unknown op-amp {name!r}; known: {', '.join(OP_AMPS)}")
    return OP_AMPS[name]


# netlists

def passive_nodes(text):
    """The two nets of Rz and of Cc in a schematic netlist."""
    rz = RZ_LINE.findall(text)
    if len(rz) != 1:
        raise CheckError(f"expected one 'XRZ a b VSS rppd' line in the netlist, found {len(rz)}")
    cc = CC_LINE.findall(text)
    if len(cc) != 1:
        raise CheckError(f"expected one 'XCC a b cap_cmim' line in the netlist, found {len(cc)}")
    return rz[0], (cc[0][1], cc[0][2])


def short_rz(text):
    """The netlist with Rz replaced by a zero-volt source between its two nets."""
    found = RZ_LINE.findall(text)
    if len(found) != 1:
        raise CheckError(f"expected one 'XRZ a b VSS rppd' line in the netlist, found {len(found)}")
    return RZ_LINE.sub(lambda match: f"VRZ {match.group(1)} {match.group(2)} 0", text)


def scale_cc(text, factor):
    """The netlist with the area of Cc multiplied by factor, kept square."""
    found = CC_LINE.findall(text)
    if len(found) != 1:
        raise CheckError(f"expected one 'XCC a b cap_cmim' line in the netlist, found {len(found)}")
    side = math.sqrt(factor)

    def scaled(match):
        width, length = float(match.group(4)) * side, float(match.group(6)) * side
        return f"{match.group(1)}{width:.4g}u{match.group(5)}{length:.4g}u{match.group(7)}"

    return CC_LINE.sub(scaled, text)


# open-loop response

def response_deck(corner, netlist_path, block=opamp):
    deck = block.open_loop_deck()
    if "let loopgain =" not in deck or "\n.endc" not in deck:
        raise CheckError("the open-loop deck no longer defines loopgain in a .control section")
    store = "wrdata response.txt real(loopgain) imag(loopgain)\n.endc"
    deck = deck.replace("\n.endc", "\n" + store, 1)
    return ngspice.with_header(deck, block.header(corner, netlist_path))


def read_response(path):
    """Frequency and complex loop gain from a wrdata file of the real and imaginary parts."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path}: the open-loop run wrote no response")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ngspice.SimulationError(f"{path}: unreadable response: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 20:
        raise ngspice.SimulationError(f"{path}: expected four columns and at least 20 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"{path}: response is not finite")
    if not np.allclose(data[:, 0], data[:, 2]):
        raise ngspice.SimulationError(f"{path}: real and imaginary parts are on different frequencies")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ngspice.SimulationError(f"{path}: frequencies are not a rising sweep")
    return frequency, data[:, 1] + 1j * data[:, 3]


def unity_hz(frequency, response):
    """First falling crossing of |T| = 1, interpolated on log scales."""
    magnitude = np.log10(np.abs(response))
    for index in range(len(frequency) - 1):
        if magnitude[index] > 0 >= magnitude[index + 1]:
            low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
            share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            return float(10 ** (low + share * (high - low)))
    return None


# rational fit

@dataclass
class Fit:
    numerator: np.ndarray
    denominator: np.ndarray
    scale: float
    error: float = math.inf

    @property
    def gain(self):
        return float(self.numerator[0] / self.denominator[0])

    def _roots(self, coefficients):
        coefficients = np.trim_zeros(np.asarray(coefficients, dtype=float), "b")
        if len(coefficients) < 2:
            return np.array([], dtype=complex)
        return np.roots(coefficients[::-1]) * self.scale / (2 * math.pi)

    def poles_hz(self):
        return self._roots(self.denominator)

    def zeros_hz(self):
        return self._roots(self.numerator)

    def closed_loop_poles_hz(self):
        """Roots of 1 + T, the poles of the loop closed around unity gain."""
        size = max(len(self.numerator), len(self.denominator))
        total = np.zeros(size)
        total[:len(self.numerator)] += self.numerator
        total[:len(self.denominator)] += self.denominator
        return self._roots(total)

    def __call__(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float) / self.scale
        return np.polyval(self.numerator[::-1], s) / np.polyval(self.denominator[::-1], s)


def fit(frequency, response, zeros=FIT_ZEROS, poles=FIT_POLES, iterations=60):
    """Sanathanan-Koerner fit of N(s)/D(s), D(0) = 1, weighted for relative error."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    scale = 2 * math.pi * math.sqrt(frequency.min() * frequency.max())
    s = 2j * math.pi * frequency / scale
    weight = 1 / np.abs(response)

    denominator = np.ones(poles + 1)
    numerator = np.zeros(zeros + 1)
    previous = np.ones_like(s)
    for _ in range(iterations):
        scaled = weight / np.abs(previous)
        columns = [s ** k for k in range(zeros + 1)]
        columns += [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * scaled[:, None]
        target = response * scaled
        real_matrix = np.vstack([matrix.real, matrix.imag])
        real_target = np.concatenate([target.real, target.imag])

        # columns span many decades of s, so each is brought to unit norm
        norms = np.linalg.norm(real_matrix, axis=0)
        norms[norms == 0] = 1
        solution = np.linalg.lstsq(real_matrix / norms, real_target, rcond=None)[0] / norms
        new_numerator = solution[:zeros + 1]
        new_denominator = np.concatenate([[1.0], solution[zeros + 1:]])

        change = np.max(np.abs(new_denominator - denominator) / (np.abs(new_denominator) + 1e-300))
        numerator, denominator = new_numerator, new_denominator
        previous = np.polyval(denominator[::-1], s)
        if change < 1e-10:
            break

    result = Fit(numerator, denominator, scale)
    result.error = float(np.max(np.abs(result(frequency) / response - 1)))
    return result


def fit_lowest(frequency, response, lowest=FIT_POLES):
    """The fit of lowest order, from lowest zeros and poles up to FIT_ORDER_MAX, within FIT_ERROR_MAX."""
    errors = []
    for order in range(lowest, FIT_ORDER_MAX + 1):
        result = fit(frequency, response, zeros=FIT_ZEROS + order - FIT_POLES, poles=order)
        if result.error <= FIT_ERROR_MAX:
            return result
        errors.append(f"{result.error:.1%} with {order} poles")
    raise ngspice.SimulationError(
        f"the fit misses the response by more than {FIT_ERROR_MAX:.0%} ({', '.join(errors)})")


def _distinct(roots):
    """Roots sorted by magnitude, each conjugate pair once."""
    kept = [root for root in roots if root.imag >= 0 or abs(root.imag) <= 1e-9 * abs(root)]
    return sorted(kept, key=abs)


def loop_figures(result, scaled=None, factor=CC_FACTOR):
    """Second pole and the zero of Cc of a fitted loop gain, in MHz.

    Without the fit of a run with Cc scaled by factor, the lowest right-half-plane
    zero is taken as the zero of Cc.
    """
    poles = _distinct(result.poles_hz())
    if len(poles) < 2:
        raise ngspice.SimulationError("the fit has fewer than two poles")
    unstable = [pole for pole in poles if pole.real >= 0]
    if unstable:
        raise ngspice.SimulationError(f"the fit has right-half-plane poles at {_mhz(unstable)} MHz")
    right = _right_zeros(result)
    zero = right[0] if scaled is None else cc_zero(right, _right_zeros(scaled), factor)
    return {
        "a0": result.gain,
        "p1_mhz": abs(poles[0]) / 1e6,
        "p2_mhz": abs(poles[1]) / 1e6,
        "z_mhz": abs(zero) / 1e6,
        "error": result.error,
    }


def _right_zeros(result):
    right = [zero for zero in _distinct(result.zeros_hz()) if zero.real > 0]
    if not right:
        raise ngspice.SimulationError("the fit has no right-half-plane zero")
    return right


def cc_zero(zeros, scaled_zeros, factor):
    """The right-half-plane zero whose step down to the next zero below it, with Cc scaled by factor, is nearest factor.

    Where gm6/Cc and the zero of the first stage nearly coincide the fit returns
    them as one zero, which then moves by less than the step, so a move of a
    quarter of the step on a log scale is accepted.
    """
    def step(zero):
        below = [abs(other) for other in scaled_zeros if abs(other) < abs(zero)]
        return abs(zero) / max(below) if below else 1.0

    moving = [zero for zero in zeros if factor ** 0.25 <= step(zero) <= factor ** 2]
    if not moving:
        raise ngspice.SimulationError(
            f"no right-half-plane zero moves with Cc (zeros {_mhz(zeros)} MHz, "
            f"with Cc x{factor:g}: {_mhz(scaled_zeros)} MHz)")
    return min(moving, key=lambda zero: abs(math.log(step(zero) / factor)))


def _mhz(roots):
    return ", ".join(f"{abs(root) / 1e6:.4g}" for root in roots)


# closed-loop poles

def pz_deck(netlist_path, block=opamp):
    # .pz on the kit's OSDI devices gives up or returns right-half-plane poles, so
    # it runs on the linearised netlist. The pz input may not sit across a voltage
    # source, so Vcm reaches INP through 1 ohm.
    return "\n".join([
        f"{block.BLOCK} closed-loop poles, unity follower linearised at its operating point, Rz shorted "
        "(generated by klasize check-model)",
        f".include {Path(netlist_path).resolve()}",
        "Vdd vdd 0 0",
        "Vss vss 0 0",
        "Vcm cm 0 0",
        "Rin cm inp 1",
        f"xdut inp out out ibias vdd vss {block.BLOCK}",
        "Cl out 0 2p",
        ".control",
        "pz inp 0 out 0 vol pol",
        "print all",
        ".endc",
        ".end",
        "",
    ])


def read_pz(result, gbw_hz):
    """Poles of a .pz run in Hz, those between GBW and 10 GBW; a doubtful run raises."""
    problems = list(result.failures)
    poles = []
    for real, imaginary in POLE_LINE.findall(result.log):
        try:
            pole = complex(float(real), float(imaginary)) / (2 * math.pi)
        except ValueError:
            problems.append(f"unparsed pole {real},{imaginary}")
            continue
        if not (math.isfinite(pole.real) and math.isfinite(pole.imag)):
            problems.append(f"pole not finite ({real},{imaginary})")
            continue
        poles.append(pole)
    if not poles and not problems:
        problems.append("no poles printed")
    return band_poles(poles, gbw_hz, problems)


def band_poles(poles, gbw_hz, problems=()):
    """Poles between GBW and 10 GBW, a pair counted once; raises with the problems found."""
    problems = list(problems)

    # the follower is stable, so a right-half-plane pole is a search gone astray or a wrong netlist
    right = [pole for pole in poles if pole.real > 0]
    if right:
        problems.append(f"{len(right)} of {len(poles)} poles in the right half plane")
    band = [pole for pole in _distinct(poles) if gbw_hz <= abs(pole) <= PZ_BAND * gbw_hz]
    if len(poles) and not band:
        problems.append(f"no pole between GBW ({gbw_hz / 1e6:.4g} MHz) and {PZ_BAND:g} GBW")
    if problems:
        raise ngspice.SimulationError("; ".join(problems))
    return band


# linearised follower

def linear_op_deck(design, block=opamp):
    """Operating point of the Rz-shorted follower with the quantities the linear netlist needs."""
    # every op-amp's benches are drawn by opamp's functions, so its IBIAS holds for each
    lines = [
        f"{block.BLOCK} operating point for the linearised follower, Rz shorted (generated by klasize check-model)",
        f".param ibias={opamp.IBIAS:g}",
        "Vdd vdd 0 dc {vdd}",
        "Vss vss 0 0",
        "Ibias vdd ibias {ibias}",
        "Vcm cm 0 dc {vdd/2}",
        "Rin cm inp 1",
        f"xdut inp out out ibias vdd vss {block.BLOCK}",
        "Cl out 0 2p",
        ".control",
        "op",
    ]
    for name, (kind, *_nets) in block.TOPOLOGY.items():
        model = block.MODELS[kind]
        for instance in design.devices[name].instances():
            for quantity in LINEAR_QUANTITIES:
                label = f"{instance.lower()}_{quantity}"
                lines += [f"let {label} = @n.xdut.{instance.lower()}.n{model}[{quantity}]", f"print {label}"]
    for label, vector in CC_QUANTITIES.items():
        lines += [f"let {label} = {vector}", f"print {label}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def linear_point(design, corner, netlist_path, folder, block=opamp):
    """Small-signal values of every MOS instance and of Cc at one corner."""
    deck = ngspice.with_header(linear_op_deck(design, block), block.header(corner, netlist_path))
    instances = [instance for name in block.TOPOLOGY for instance in design.devices[name].instances()]
    names = [f"{instance.lower()}_{quantity}" for instance in instances for quantity in LINEAR_QUANTITIES]
    values = ngspice.expect(ngspice.run(deck, folder), names + list(CC_QUANTITIES))
    point = {label: values[label] for label in CC_QUANTITIES}
    point["devices"] = {instance: {quantity: values[f"{instance.lower()}_{quantity}"]
                                   for quantity in LINEAR_QUANTITIES} for instance in instances}
    return point


def _value(point, instance, quantity):
    try:
        value = point["devices"][instance][quantity] if instance else point[quantity]
    except KeyError:
        raise CheckError(f"{instance or 'Cc'}: the operating point has no {quantity}") from None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{instance or 'Cc'}: {quantity} is not a finite number ({value!r})")
    return float(value)


def linear_element_lines(instance, nets, values):
    """Element lines of one MOS instance, and the nodes whose s v they read.

    gm, gmb and gds are VCCS. The capacitance matrix is split into its symmetric
    part, drawn as capacitors between terminal pairs together with the overlaps
    and junctions, and its antisymmetric part, drawn as CCCS from the sensors.
    An element across one node is left out, as its currents cancel there.
    """
    node = dict(zip(TERMINALS, nets))
    drain, gate, source, bulk = nets
    lines = []
    for label, plus, minus, control_plus, control_minus in [
        ("gm", drain, source, gate, source),
        ("gmb", drain, source, bulk, source),
        ("gds", drain, source, drain, source),
    ]:
        if plus != minus and control_plus != control_minus:
            lines.append(f"G{instance}_{label} {plus} {minus} {control_plus} {control_minus} {values[label]:.6g}")

    for index, x in enumerate(TERMINALS):
        for y in TERMINALS[index + 1:]:
            if node[x] == node[y]:
                continue
            value = (values[f"c{x}{y}"] + values[f"c{y}{x}"]) / 2
            value += values[EXTRINSIC[(x, y)]] if (x, y) in EXTRINSIC else 0.0
            lines.append(f"C{instance}_{x}{y} {node[x]} {node[y]} {value:.6g}")

    # current drawn into terminal x: -s sum over y of (cxy - cyx)/2 v(y)
    sensed = []
    for x in TERMINALS:
        for y in TERMINALS:
            if x == y or node[x] == node[y]:
                continue
            gain = -(values[f"c{x}{y}"] - values[f"c{y}{x}"]) / 2 / SENSE_FARAD
            lines.append(f"F{instance}_{x}{y} {node[x]} 0 VS_{node[y]} {gain:.6g}")
            if node[y] not in sensed:
                sensed.append(node[y])
    return lines, sensed


def linear_netlist(design, point, generator=None, block=opamp):
    """The op-amp with every MOS instance replaced by its small-signal equivalent, Rz shorted."""
    generator = generator or f"klasize check-model {block.BLOCK}"
    (rz_plus, rz_minus), (cc_plus, cc_minus) = passive_nodes(block.netlist(design))
    elements = []
    sensed = []
    for name, (_kind, *nets) in block.TOPOLOGY.items():
        for instance in design.devices[name].instances():
            values = {quantity: _value(point, instance, quantity) for quantity in LINEAR_QUANTITIES}
            lines, nodes = linear_element_lines(instance, nets, values)
            elements += lines
            sensed += [node for node in nodes if node not in sensed]

    lines = [
        f"* {block.BLOCK}: small-signal equivalent at one operating point, Rz shorted, generated by {generator}",
        f".subckt {block.BLOCK} {' '.join(block.PORTS)}",
    ]
    for node in sensed:
        lines += [f"ES_{node} es_{node} 0 {node} 0 1", f"CS_{node} es_{node} zs_{node} {SENSE_FARAD:g}",
                  f"VS_{node} zs_{node} 0 0"]
    lines += elements
    lines += [
        f"VRZ {rz_plus} {rz_minus} 0",
        f"RCC {cc_plus} ncc {_value(point, None, 'cc_ohm'):.6g}",
        f"CCC ncc {cc_minus} {_value(point, None, 'cc_farad'):.6g}",
        f".ends {block.BLOCK}",
    ]
    return "\n".join(lines) + "\n"


def response_deviation(real, linear, top_hz):
    """Largest relative difference of two responses on the same sweep, up to top_hz."""
    frequency, response = real
    other_frequency, other = linear
    if len(frequency) != len(other_frequency) or not np.allclose(frequency, other_frequency):
        raise ngspice.SimulationError("the linear and real responses are on different sweeps")
    kept = frequency <= top_hz
    if not kept.any():
        raise ngspice.SimulationError(f"no response point below {top_hz / 1e6:.4g} MHz")
    return float(np.max(np.abs(other[kept] / response[kept] - 1)))


def hold_to_real(real, linear, gbw_hz):
    """GBW of the linear follower's loop gain and its largest difference from the real one up to 10 GBW."""
    crossing = unity_hz(*linear)
    if crossing is None:
        raise ngspice.SimulationError("the linear follower's loop gain never crosses unity")
    if not abs(crossing / gbw_hz - 1) <= LINEAR_TOLERANCE:
        raise ngspice.SimulationError(
            f"the linear follower's GBW {crossing / 1e6:.4g} MHz is not within {LINEAR_TOLERANCE:.0%} "
            f"of the real loop's {gbw_hz / 1e6:.4g} MHz")
    deviation = response_deviation(real, linear, PZ_BAND * gbw_hz)
    if not deviation <= LINEAR_TOLERANCE:
        raise ngspice.SimulationError(
            f"the linear follower's loop gain differs from the real one by {deviation:.1%} up to "
            f"{PZ_BAND:g} GBW (at most {LINEAR_TOLERANCE:.0%})")
    return crossing, deviation


def linear_follower(design, corner, netlist_path, folder, gbw_hz, real, block=opamp):
    """Linear netlist of the Rz-shorted op-amp at one corner, held to the real loop gain."""
    folder = Path(folder)
    point = linear_point(design, corner, netlist_path, folder / "op", block)
    path = folder / f"{block.BLOCK}_linear.spice"
    path.write_text(linear_netlist(design, point, block=block))

    # the same open-loop deck as the real devices get, held to their response up to
    # the top of the pz band, so a wrong sign or a missing capacitance shows
    result = ngspice.run(response_deck(corner, path, block), folder / "ac")
    if result.failures:
        raise ngspice.SimulationError("; ".join(result.failures))
    crossing, deviation = hold_to_real(real, read_response(folder / "ac" / "response.txt"), gbw_hz)
    return path, crossing, deviation


# poles from the MNA matrices

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
# nodes of each element kind the eigen method reads, ahead of its value or controlling source
ELEMENT_NODES = {"r": 2, "c": 2, "g": 4, "e": 4, "f": 2, "v": 2}
GROUND = {"0", "gnd"}
NESTING_DEPTH = 8
# the pencil is inverted about a real shift s0 at GBW, so a pole p maps to s0/(s0 - p), at most 1
# in magnitude for a stable follower. The algebraic part of the netlist (sensors, sources) maps to
# zero, and rounding can leave such an eigenvalue just off zero, so everything below the floor is
# taken as an infinite pole. The floor drops poles beyond a million times GBW.
EIGEN_FLOOR = 1e-6
SINGULAR_CONDITION = 1e12
# ngspice's own messages for a pole search that ended without a result
PZ_GAVE_UP = re.compile(r"Pole-zero (iteration limit reached|converging to numerical aberrations)|giving up", re.I)


@dataclass
class Element:
    name: str
    kind: str
    nodes: list
    value: float = 0.0
    control: str = ""
    where: str = ""


def spice_number(text, where=""):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise CheckError(f"{where}: {text!r} is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    value = float(match.group(1)) * scale
    if not math.isfinite(value):
        raise CheckError(f"{where}: {text!r} is not a finite number")
    return value


def _deck_lines(text, origin, skip_title, depth=0):
    """Card lines of a deck with continuations joined and includes read in, each with its file and line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{origin}:{number}"
        if (skip_title and number == 1) or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"{where}: continuation line with no card before it")
            lines[-1] = (f"{lines[-1][0]} {line[1:].strip()}", lines[-1][1])
            continue
        words = line.split()
        if words[0].lower() != ".include":
            lines.append((line, where))
            continue
        if len(words) != 2:
            raise CheckError(f"{where}: expected '.include FILE', got {line!r}")
        path = Path(words[1].strip("\"'"))
        if not path.is_absolute():
            path = Path(origin).parent / path
        if not path.is_file():
            raise CheckError(f"{where}: included file {path} is missing")
        if depth >= NESTING_DEPTH:
            raise CheckError(f"{where}: includes nested deeper than {NESTING_DEPTH}")
        lines += _deck_lines(path.read_text(), str(path), False, depth + 1)
    return lines


def _element(words, where):
    name = words[0].lower()
    kind = name[0]
    if kind not in ELEMENT_NODES:
        raise CheckError(f"{where}: element {words[0]} is of a kind the eigen method does not take "
                         f"(only {', '.join(kind.upper() for kind in ELEMENT_NODES)} and X)")
    count = ELEMENT_NODES[kind]
    nodes = [node.lower() for node in words[1:count + 1]]
    rest = words[count + 1:]
    if len(nodes) < count:
        raise CheckError(f"{where}: {words[0]} needs {count} nodes, got {' '.join(words)!r}")
    if kind == "v":
        # the source is zeroed for the small-signal pencil, so only the form of its value is checked
        for word in rest:
            if word.lower() not in ("dc", "ac"):
                spice_number(word, where)
        return Element(name, kind, nodes, where=where)
    if kind == "f":
        if len(rest) != 2:
            raise CheckError(f"{where}: expected '{words[0]} n+ n- VSOURCE GAIN', got {' '.join(words)!r}")
        return Element(name, kind, nodes, spice_number(rest[1], where), rest[0].lower(), where)
    if len(rest) != 1:
        raise CheckError(f"{where}: expected one value after the nodes of {words[0]}, got {' '.join(words)!r}")
    return Element(name, kind, nodes, spice_number(rest[0], where), where=where)


def read_linear_deck(path):
    """Elements of a pz deck flattened to the top level, and its pz input nodes and input kind."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: the pz deck is missing")
    lines = _deck_lines(path.read_text(), str(path), True)

    top = []
    subcircuits = {}
    body = None
    pz = None
    in_control = False
    for line, where in lines:
        words = line.split()
        card = words[0].lower()
        if in_control:
            if card == ".endc":
                in_control = False
            elif card == "pz":
                pz = (words, where)
            continue
        if card == ".control":
            in_control = True
        elif card == ".pz":
            pz = (words, where)
        elif card == ".subckt":
            if body is not None or len(words) < 2:
                raise CheckError(f"{where}: misplaced or empty .subckt card")
            body = []
            subcircuits[words[1].lower()] = ([node.lower() for node in words[2:]], body, where)
        elif card == ".ends":
            if body is None:
                raise CheckError(f"{where}: .ends with no .subckt open")
            body = None
        elif card == ".end":
            break
        elif card.startswith("."):
            raise CheckError(f"{where}: the eigen method does not take the {words[0]} card")
        else:
            (top if body is None else body).append((words, where))
    if body is not None:
        raise CheckError(f"{path}: a .subckt is never closed by .ends")
    if pz is None:
        raise CheckError(f"{path}: the deck has no pz analysis")

    words, where = pz
    if len(words) != 7 or words[5].lower() not in ("vol", "cur"):
        raise CheckError(f"{where}: expected 'pz in+ in- out+ out- vol|cur pol', got {' '.join(words)!r}")
    elements = _flatten(top, subcircuits, "", {}, 0)
    return elements, [node.lower() for node in words[1:3]], words[5].lower()


def _flatten(cards, subcircuits, prefix, ports, depth):
    def node_name(node):
        node = node.lower()
        if node in GROUND:
            return "0"
        return ports.get(node, prefix + node)

    local = {words[0].lower() for words, _ in cards if words[0].lower().startswith("v")}
    elements = []
    for words, where in cards:
        if words[0].lower().startswith("x"):
            if len(words) < 2:
                raise CheckError(f"{where}: expected 'X nodes... SUBCKT', got {' '.join(words)!r}")
            name = words[-1].lower()
            if name not in subcircuits:
                raise CheckError(f"{where}: subcircuit {words[-1]} is not defined")
            formal, body, _ = subcircuits[name]
            actual = [node_name(node) for node in words[1:-1]]
            if len(actual) != len(formal):
                raise CheckError(f"{where}: {words[0]} has {len(actual)} nodes, {words[-1]} takes {len(formal)}")
            if depth >= NESTING_DEPTH:
                raise CheckError(f"{where}: subcircuits nested deeper than {NESTING_DEPTH}")
            inner = f"{prefix}{words[0].lower()}."
            elements += _flatten(body, subcircuits, inner, dict(zip(formal, actual)), depth + 1)
            continue
        element = _element(words, where)
        element.nodes = [node_name(node) for node in element.nodes]
        if element.control in local:
            element.control = prefix + element.control
        element.name = prefix + element.name
        elements.append(element)
    return elements


def mna_matrices(elements, held=()):
    """Conductance and capacitance matrices of modified nodal analysis.

    The unknowns are the node voltages, then one branch current for each V and E
    element. held names pairs of nodes tied by a further zero-volt source, as the
    input of a pz analysis of a voltage transfer function is.
    """
    elements = list(elements) + [Element(f"pz input {index}", "v", list(pair)) for index, pair in enumerate(held)]
    names = [element.name for element in elements]
    duplicated = sorted({name for name in names if names.count(name) > 1})
    if duplicated:
        raise CheckError(f"elements named twice: {', '.join(duplicated)}")

    nodes = {}
    for element in elements:
        for node in element.nodes:
            if node != "0" and node not in nodes:
                nodes[node] = len(nodes)
    branches = {}
    for element in elements:
        if element.kind in "ve":
            branches[element.name] = len(nodes) + len(branches)
    size = len(nodes) + len(branches)
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def add(matrix, row, column, value):
        if row is not None and column is not None:
            matrix[row, column] += value

    def pair(matrix, plus, minus, control_plus, control_minus, value):
        add(matrix, plus, control_plus, value)
        add(matrix, plus, control_minus, -value)
        add(matrix, minus, control_plus, -value)
        add(matrix, minus, control_minus, value)

    for element in elements:
        index = [nodes.get(node) for node in element.nodes]
        if element.kind == "r":
            if element.value == 0:
                raise CheckError(f"{element.where}: {element.name} has zero resistance")
            pair(conductance, *index, *index, 1 / element.value)
        elif element.kind == "c":
            pair(capacitance, *index, *index, element.value)
        elif element.kind == "g":
            pair(conductance, *index, element.value)
        elif element.kind == "f":
            if element.control not in branches:
                raise CheckError(f"{element.where}: {element.name} reads the current of {element.control}, "
                                 "which is no voltage source")
            add(conductance, index[0], branches[element.control], element.value)
            add(conductance, index[1], branches[element.control], -element.value)
        else:
            branch = branches[element.name]
            add(conductance, index[0], branch, 1.0)
            add(conductance, index[1], branch, -1.0)
            add(conductance, branch, index[0], 1.0)
            add(conductance, branch, index[1], -1.0)
            if element.kind == "e":
                add(conductance, branch, index[2], -element.value)
                add(conductance, branch, index[3], element.value)
    return conductance, capacitance


def pencil_poles(conductance, capacitance, shift_hz):
    """Finite s of G v + s C v = 0, in Hz, from the eigenvalues of (G + s0 C)^-1 s0 C."""
    shift = 2 * math.pi * shift_hz
    pencil = conductance + shift * capacitance
    try:
        if not np.linalg.cond(pencil) <= SINGULAR_CONDITION:
            raise CheckError("the MNA matrix is singular (a floating node, or a loop of voltage sources)")
        values = np.linalg.eigvals(np.linalg.solve(pencil, shift * capacitance))
    except np.linalg.LinAlgError as error:
        raise CheckError(f"the eigenvalues of the MNA matrices were not found: {error}") from None
    finite = values[np.abs(values) > EIGEN_FLOOR]
    return shift * (1 - 1 / finite) / (2 * math.pi)


def eigen_poles(deck_path, shift_hz):
    """Poles of the pz deck's linear network in Hz, from the generalised eigenvalues of its MNA matrices."""
    elements, inputs, kind = read_linear_deck(deck_path)
    inputs = ["0" if node in GROUND else node for node in inputs]
    known = {node for element in elements for node in element.nodes} | {"0"}
    unknown = [node for node in inputs if node not in known]
    if unknown:
        raise CheckError(f"{deck_path}: the pz input node {', '.join(unknown)} is in no element")
    held = [inputs] if kind == "vol" and inputs[0] != inputs[1] else []
    return pencil_poles(*mna_matrices(elements, held), shift_hz)


def closed_loop_poles(netlist_path, folder, gbw_hz, block=opamp):
    """Poles of the linear follower between GBW and 10 GBW, the method that gave them, and why .pz did not.

    Where the .pz search gives up or leaves no usable pole, the poles are the
    eigenvalues of the MNA matrices of the very deck ngspice ran. A run with any
    other failure line is not handed on, as the deck itself may be at fault.
    """
    folder = Path(folder)
    result = ngspice.run(pz_deck(netlist_path, block), folder)
    try:
        return "pz", read_pz(result, gbw_hz), ""
    except ngspice.SimulationError as error:
        if any(not PZ_GAVE_UP.search(line) for line in result.failures):
            raise
        reason = str(error)

    try:
        poles = eigen_poles(folder / "deck.sp", gbw_hz)
        if not len(poles):
            raise CheckError("the MNA matrices have no finite eigenvalue")
        return "eigen", band_poles(poles, gbw_hz), reason
    except (CheckError, ngspice.SimulationError) as error:
        raise ngspice.SimulationError(f"{reason}; eigen: {error}") from None


def fitted_target(closed_hz, gbw_hz):
    """Lowest closed-loop pole of the fitted loop between GBW and 10 GBW (a pair counts once)."""
    band = [pole for pole in _distinct(closed_hz) if gbw_hz <= abs(pole) <= PZ_BAND * gbw_hz]
    if not band:
        raise ngspice.SimulationError(f"the fitted loop has no closed-loop pole between GBW and {PZ_BAND:g} GBW")
    return band[0]


def nearest_pole(target, found_hz):
    return min(_distinct(found_hz), key=lambda pole: abs(math.log(abs(pole) / abs(target))))


# one design at one corner

@dataclass
class Row:
    design: str
    corner: str
    ratios: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    poles_by: str = ""
    notes: list = field(default_factory=list)

    @property
    def misses(self):
        names = JUDGED + ["pz"]
        return [name for name in names if name in self.ratios and not _inside(name, self.ratios[name])]

    @property
    def verdict(self):
        if self.problems:
            return "failed"
        if any(name not in self.ratios for name in JUDGED + ["pz"]):
            return "failed"
        return "miss" if self.misses else "pass"


def _inside(name, ratio):
    if ratio is None or not math.isfinite(ratio):
        return False
    if name == "pz":
        return abs(ratio - 1) <= PZ_TOLERANCE
    return 1 / RATIO_BOUND <= ratio <= RATIO_BOUND


@dataclass
class Netlists:
    design: Path
    shorted: Path
    scaled: Path


def write_netlists(design, folder, block=opamp):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = block.netlist(design, generator=f"klasize check-model {block.BLOCK}")
    design_path = folder / f"{block.BLOCK}.spice"
    shorted_path = folder / f"{block.BLOCK}_rz_short.spice"
    scaled_path = folder / f"{block.BLOCK}_rz_short_cc.spice"
    design_path.write_text(text)
    shorted_path.write_text(short_rz(text))
    scaled_path.write_text(scale_cc(short_rz(text), CC_FACTOR))
    return Netlists(design_path, shorted_path, scaled_path)


def _fitted_response(corner, netlist, folder, block=opamp, lowest=FIT_POLES):
    result = ngspice.run(response_deck(corner, netlist, block), folder)
    if result.failures:
        raise ngspice.SimulationError("; ".join(result.failures))
    frequency, response = read_response(Path(folder) / "response.txt")
    crossing = unity_hz(frequency, response)
    if crossing is None:
        raise ngspice.SimulationError("the loop gain never crosses unity")
    return fit_lowest(frequency, response, lowest), crossing


def open_loop(corner, netlists, folder, block=opamp):
    """Fitted loop gain of the Rz-shorted copy, with its figures."""
    folder = Path(folder)
    result, crossing = _fitted_response(corner, netlists.shorted, folder, block)

    # the run with Cc scaled starts at the same order, so that its zeros pair with the first run's
    order = len(result.denominator) - 1
    scaled, _ = _fitted_response(corner, netlists.scaled, folder / "cc", block, order)
    figures = loop_figures(result, scaled)
    figures["unity_mhz"] = crossing / 1e6
    figures["poles"] = order
    return result, figures


def check_corner(label, design, corner, netlists, folder, pz=True, block=opamp):
    folder = Path(folder)
    row = Row(label, corner["name"])

    def step(name, action):
        try:
            return action()
        except (ngspice.SimulationError, kit.KitError, CheckError) as error:
            row.problems.append(f"{name}: {error}")
            return None

    op = step("op", lambda: block.operating_point(design, corner, netlists.design, folder / "op"))
    model = block.model(design, op, corner) if op else None
    loop = step("loop", lambda: block.simulate("loop", corner, netlists.design, folder / "loop"))
    fitted = step("open loop", lambda: open_loop(corner, netlists, folder / "open", block))

    if model:
        shown = ["gbw_mhz", "p2_mhz", "p2_simple_mhz", "p2_miller_mhz", "p_fold_mhz", "z_mhz"]
        row.figures.update({f"model_{name}": model[name] for name in shown if name in model})
    if loop:
        row.figures["loop_gbw_mhz"] = loop["gbw_mhz"]
    if fitted:
        row.figures.update({f"fit_{name}": value for name, value in fitted[1].items()})
    if model and loop:
        row.ratios["gbw"] = model["gbw_mhz"] / loop["gbw_mhz"]
    if model and fitted:
        figures = fitted[1]
        row.ratios["p2"] = model["p2_mhz"] / figures["p2_mhz"]
        row.ratios["z"] = model["z_mhz"] / figures["z_mhz"]
        for name in SHOWN:
            if f"{name}_mhz" in model:
                row.ratios[name] = model[f"{name}_mhz"] / figures["p2_mhz"]

    if pz and fitted:
        # the band is taken from the shorted loop, which is what the .pz sees
        gbw_hz = fitted[1]["unity_mhz"] * 1e6
        closed = fitted[0].closed_loop_poles_hz()
        target = step("pz", lambda: fitted_target(closed, gbw_hz))
        if target is not None:
            row.figures["fit_closed_mhz"] = abs(target) / 1e6
            linear = step("linear", lambda: linear_follower(
                design, corner, netlists.shorted, folder / "linear", gbw_hz,
                read_response(folder / "open" / "response.txt"), block))
            if linear:
                row.figures["linear_gbw_mhz"] = linear[1] / 1e6
                row.figures["linear_deviation"] = linear[2]
            poles = step("pz", lambda: closed_loop_poles(linear[0], folder / "pz", gbw_hz, block)) if linear else None
            if poles:
                row.poles_by, found, reason = poles
                if reason:
                    row.notes.append(f"pz: {reason}")
                nearest = nearest_pole(target, found)
                row.figures["pz_mhz"] = abs(nearest) / 1e6
                row.ratios["pz"] = abs(nearest) / abs(target)
    return row


# command

def register(subparsers):
    sub = subparsers.add_parser("check-model", help="hold the equation model to ngspice (GBW, p2, zero, .pz)")
    sub.add_argument("block", choices=list(OP_AMPS))
    sub.add_argument("--design", dest="designs", action="append", default=None,
                     help=f"design file, repeatable (default: {' and '.join(DESIGNS)}, both required)")
    sub.add_argument("--limits", default=None, help=f"default {LIMITS}")
    # the top-level parser fills a work folder of None with the sizer's, so this one is left unset
    sub.add_argument("--work", default=argparse.SUPPRESS, help=f"default {WORK}")
    sub.add_argument("--workers", type=int, default=MAX_WORKERS,
                     help=f"corners run at once, at most {MAX_WORKERS}")
    sub.set_defaults(run=command)


def _design_paths(named, block=opamp):
    paths = [Path(path) for path in named] if named else [Path(path.format(block=block.BLOCK)) for path in DESIGNS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        hint = "" if named else " (name the design files to check with --design)"
        raise CheckError(f"design file is missing: {', '.join(missing)}{hint}")
    return paths


def _line(row):
    def shown(name):
        value = row.ratios.get(name)
        return f"{name} {value:6.3f}" if value is not None else f"{name}    --- "

    text = "  ".join(shown(name) for name in JUDGED + ["pz"])
    text += f" by {row.poles_by:<5}" if row.poles_by else " " * 9
    simple = row.ratios.get("p2_simple")
    notes = [f"p2_simple {simple:.3f}" if simple is not None else "p2_simple ---"]
    notes += [f"{name} {row.ratios[name]:.3f}" for name in SHOWN[1:] if name in row.ratios]
    text += f"  ({', '.join(notes)})"
    text = f"{row.design:<20} {row.corner:<8} {text}  {row.verdict}"
    if row.misses:
        text += f": {', '.join(row.misses)}"
    if row.problems:
        text += ": " + " | ".join(row.problems)
    return text


def run_check(design_paths, limits_path, work, workers=MAX_WORKERS, out=None, block=opamp):
    out = out or sys.stdout
    limits = spec.read(limits_path)
    designs = [(Path(path), block.load(path)) for path in design_paths]
    work = Path(work)
    jobs = []
    stems = set()
    for path, design in designs:
        stem = path.stem
        while stem in stems:
            stem += "_"
        stems.add(stem)
        folder = work / stem
        netlists = write_netlists(design, folder, block)
        for corner in limits.corners:
            jobs.append((path.name, design, corner, netlists, folder / corner["name"]))

    workers = max(1, min(workers or MAX_WORKERS, MAX_WORKERS))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(lambda job: check_corner(*job, block=block), jobs))

    unjudged = [name for name in SHOWN if any(name in row.ratios for row in rows)] or SHOWN[:1]
    print(f"model/ngspice at IBIAS {opamp.IBIAS * 1e6:g} uA: gbw, p2 and z within 1/{RATIO_BOUND:g} to "
          f"{RATIO_BOUND:g}, pz within {PZ_TOLERANCE:.0%} ({' and '.join(unjudged)} not judged)", file=out)
    print(f"pz: poles of the unity follower with every MOS replaced by its small-signal equivalent "
          f"at the operating point, whose open-loop response must lie within {LINEAR_TOLERANCE:.0%} of the real "
          f"devices' up to {PZ_BAND:g} GBW, by ngspice .pz or, where .pz gives up, by the eigenvalues "
          f"of the same netlist's MNA matrices (eigen)", file=out)
    for row in rows:
        print(_line(row), file=out)
    report = [{"design": row.design, "corner": row.corner, "verdict": row.verdict, "ratios": row.ratios,
               "poles_by": row.poles_by or None, "figures": row.figures, "problems": row.problems,
               "notes": row.notes} for row in rows]
    work.mkdir(parents=True, exist_ok=True)
    (work / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    return rows


def command(args):
    try:
        block = block_named(args.block)
        limits = args.limits or LIMITS.format(block=block.BLOCK)
        work = getattr(args, "work", None) or WORK.format(block=block.BLOCK)
        rows = run_check(_design_paths(args.designs, block), limits, work, args.workers, block=block)
    except (CheckError, spec.SpecError, opamp.DesignError, kit.KitError, ngspice.SimulationError) as error:
        print(f"klasize check-model: {error}", file=sys.stderr)
        print("CHECK-MODEL FAILED")
        return 2
    failed = [row for row in rows if row.verdict == "failed"]
    missed = [row for row in rows if row.verdict == "miss"]
    if failed:
        print(f"CHECK-MODEL FAILED: {len(failed)} of {len(rows)} runs did not complete")
        return 2
    if missed:
        print(f"CHECK-MODEL MISS: {len(missed)} of {len(rows)} outside the bounds")
        return 1
    print(f"CHECK-MODEL PASS: {len(rows)} design and corner pairs")
    return 0
