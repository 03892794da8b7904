import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .. import kit, ngspice

BLOCK = "biasgen"
PORTS = ["IOUT1", "IOUT2", "VDD", "VSS"]
LOAD_V = 0.55

# drain, gate, source, bulk of each device
TOPOLOGY = {
    "M1": ("nmos", "nbias", "nbias", "VSS", "VSS"),
    "M2": ("nmos", "pbias", "nbias", "ns", "VSS"),
    "M3": ("pmos", "pbias", "pbias", "VDD", "VDD"),
    "M4": ("pmos", "nbias", "pbias", "VDD", "VDD"),
    "M5": ("pmos", "IOUT1", "pbias", "VDD", "VDD"),
    "M6": ("pmos", "IOUT2", "pbias", "VDD", "VDD"),
    "M7": ("nmos", "ny", "nx", "VSS", "VSS"),
    "M8": ("nmos", "pctat", "ny", "nx", "VSS"),
    "M9": ("pmos", "pctat", "pctat", "VDD", "VDD"),
    "M10": ("pmos", "ny", "pbias", "VDD", "VDD"),
    "M11": ("pmos", "IOUT1", "pctat", "VDD", "VDD"),
    "M12": ("pmos", "IOUT2", "pctat", "VDD", "VDD"),
    "MS1": ("pmos", "st", "VSS", "VDD", "VDD"),
    "MS2": ("nmos", "st", "nbias", "VSS", "VSS"),
    "MS3": ("nmos", "pbias", "st", "nbias", "VSS"),
}
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
# rppd between the two nets, drawn as segments in series
RESISTORS = {"RS": ("ns", "VSS"), "R2": ("nx", "VSS")}
STARTUP = "MS3"

AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}
ABETA = {"nmos": 0.005, "pmos": 0.0033}
RPPD_TC1 = 170e-6
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class DesignError(Exception):
    pass


@dataclass
class Mos:
    name: str
    w: float
    l: float
    units: int = 1

    @property
    def kind(self):
        return TOPOLOGY[self.name][0]

    @property
    def activ_um2(self):
        return kit.mos_activ_um2(self.w, self.l, 1) * self.units

    def instances(self):
        if self.units == 1:
            return [f"X{self.name}"]
        return [f"X{self.name}_{k + 1}" for k in range(self.units)]


@dataclass
class Resistor:
    name: str
    w: float
    l: float
    segments: int = 1

    def ohm(self, corner="typ", temp=27.0):
        return kit.rppd_ohm(self.w, self.l, corner) * self.segments * (1 + RPPD_TC1 * (temp - 27.0))

    @property
    def body_um2(self):
        return self.w * self.l * self.segments


@dataclass
class Design:
    devices: dict
    resistors: dict
    method: str = "hand"
    note: str = ""
    run: dict = field(default_factory=dict)

    def drawn_area_um2(self):
        """Activ of every MOS PCell and the rppd bodies."""
        return (sum(device.activ_um2 for device in self.devices.values())
                + sum(resistor.body_um2 for resistor in self.resistors.values()))

    def without(self, name):
        """The same design with one device left out (the start-up fault)."""
        devices = {key: value for key, value in self.devices.items() if key != name}
        return Design(devices, dict(self.resistors), self.method, self.note, dict(self.run))

    def check(self):
        for name in TOPOLOGY:
            if name not in self.devices:
                raise DesignError(f"device {name} is missing")
        for name in RESISTORS:
            if name not in self.resistors:
                raise DesignError(f"resistor {name} is missing")
        for device in self.devices.values():
            if device.units < 1:
                raise DesignError(f"{device.name}: units must be at least 1")
            try:
                finger = kit.snap_finger(device.w)
                length = kit.snap_length(device.l)
            except ValueError as error:
                raise DesignError(f"{device.name}: {error}") from None
            if abs(finger - device.w) > 1e-6 or abs(length - device.l) > 1e-6:
                raise DesignError(f"{device.name}: w={device.w} l={device.l} is off the PCell grid")
        for resistor in self.resistors.values():
            if resistor.w < kit.RPPD_WIDTH_MIN_UM or resistor.l < kit.RPPD_WIDTH_MIN_UM:
                raise DesignError(f"{resistor.name} {resistor.w} x {resistor.l} um is under the rppd minimum")
            if resistor.segments < 1:
                raise DesignError(f"{resistor.name}: segments must be at least 1")
            for value in (resistor.w, resistor.l):
                if abs(kit.snap(value) - value) > 1e-6:
                    raise DesignError(f"{resistor.name}: {value} um is off the {kit.GRID_UM} um grid")
        return self


# design file

def load(path):
    path = Path(path)
    data = kit.read_design(path, BLOCK, DesignError)
    try:
        devices, resistors = {}, {}
        for name, entry in data["device"].items():
            if name in RESISTORS:
                resistors[name] = Resistor(name, float(entry["w"]), float(entry["l"]), int(entry.get("segments", 1)))
            elif name in TOPOLOGY:
                devices[name] = Mos(name, float(entry["w"]), float(entry["l"]), int(entry.get("units", 1)))
            else:
                raise DesignError(f"{path}: unknown device {name}")
        design = Design(devices, resistors, data.get("method", ""), data.get("note", ""), dict(data.get("run", {})))
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: incomplete or malformed entry: {error}") from None
    return design.check()


def dump(design, generator):
    lines = [f"# written by {generator}", f'block = "{BLOCK}"', f'method = "{design.method}"']
    if design.note:
        lines.append(f'note = "{design.note}"')
    lines.append("")
    if design.run:
        lines.append("[run]")
        for key, value in design.run.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    for name in TOPOLOGY:
        device = design.devices[name]
        lines += [f"[device.{name}]", f'kind = "{device.kind}"', f"w = {device.w:g}", f"l = {device.l:g}",
                  f"units = {device.units}", ""]
    for name in RESISTORS:
        resistor = design.resistors[name]
        lines += [f"[device.{name}]", 'kind = "rppd"', f"w = {resistor.w:g}", f"l = {resistor.l:g}",
                  f"segments = {resistor.segments}", ""]
    return "\n".join(lines)


# schematic netlist

def netlist(design, generator="klasize netlist biasgen", source="designs/biasgen.toml"):
    lines = [
        f"* biasgen: constant-gm reference with summed PTAT and CTAT currents, generated by {generator} from {source}",
        f".subckt {BLOCK} {' '.join(PORTS)}",
    ]
    for name, (kind, drain, gate, source, bulk) in TOPOLOGY.items():
        device = design.devices.get(name)
        if device is None:
            continue
        for instance in device.instances():
            lines.append(f"{instance} {drain} {gate} {source} {bulk} {MODELS[kind]} w={device.w:g}u l={device.l:g}u ng=1")
    for name, (top, bottom) in RESISTORS.items():
        resistor = design.resistors[name]
        nets = [top] + [f"{name.lower()}_{k}" for k in range(1, resistor.segments)] + [bottom]
        for k in range(resistor.segments):
            suffix = "" if resistor.segments == 1 else f"_{k + 1}"
            lines.append(f"X{name}{suffix} {nets[k]} {nets[k + 1]} VSS rppd w={resistor.w:g}u l={resistor.l:g}u")
    lines.append(f".ends {BLOCK}")
    return "\n".join(lines) + "\n"


# benches

def _dc_deck():
    return "\n".join([
        "biasgen output currents, each output into 0.55 V (generated by klasize benches biasgen)",
        "Vdd vdd 0 dc {vdd}",
        "Vss vss 0 0",
        f"Vload1 out1 0 dc {LOAD_V}",
        f"Vload2 out2 0 dc {LOAD_V}",
        f"xdut out1 out2 vdd vss {BLOCK}",
        ".control",
        "op",
        "let iout_ua = i(Vload1)*1e6",
        "print iout_ua",
        "let iout_ua = i(Vload2)*1e6",
        "print iout_ua",
        ".endc",
        ".end",
        "",
    ])


def _startup_deck():
    return "\n".join([
        "biasgen start-up from the held zero state after a 0 V supply ramp (generated by klasize benches biasgen)",
        "Vdd vdd 0 pwl(0 0 10u {vdd})",
        "Vss vss 0 0",
        f"Vload1 out1 0 dc {LOAD_V}",
        f"Vload2 out2 0 dc {LOAD_V}",
        f"xdut out1 out2 vdd vss {BLOCK}",
        "* bench switches hold pbias at vdd and nbias at vss through the ramp and release at 10 us",
        "Vhold hold 0 pwl(0 1 10u 1 10.01u 0)",
        "Sholdp xdut.pbias vdd hold 0 holdswitch",
        "Sholdn xdut.nbias vss hold 0 holdswitch",
        ".model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12",
        ".control",
        "tran 10n 15u",
        "meas tran iout1 find i(Vload1) at=15u",
        "meas tran iout2 find i(Vload2) at=15u",
        "let iout_ua = iout1*1e6",
        "print iout_ua",
        "let iout_ua = iout2*1e6",
        "print iout_ua",
        ".endc",
        ".end",
        "",
    ])


@dataclass
class Bench:
    name: str
    make: object

    def deck(self):
        return self.make()


BENCHES = {"dc": Bench("dc", _dc_deck), "startup": Bench("startup", _startup_deck)}


def outputs(result):
    """The two output currents that a bench printed, in uA; anything else is a failed run."""
    ngspice.expect(result, [])
    values = result.figures.get("iout_ua", [])
    if len(values) != 2:
        raise ngspice.SimulationError(f"expected 2 iout_ua lines, read {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ngspice.SimulationError(f"non-finite output current {values}")
    return values


def header(corner, netlist_path, temp=None, vdd=None, mismatch=False):
    point = dict(corner)
    if temp is not None:
        point["temp"] = temp
    if vdd is not None:
        point["vdd"] = vdd
    return kit.corner_header(point, mismatch=mismatch) + f".include {Path(netlist_path).resolve()}\n"


def simulate(bench, corner, netlist_path, folder, temp=None, vdd=None):
    deck = ngspice.with_header(BENCHES[bench].deck(), header(corner, netlist_path, temp, vdd))
    return outputs(ngspice.run(deck, folder))


# operating point and mismatch model

OP_DEVICES = ["M1", "M2", "M3", "M4", "M5", "M7", "M9", "M10", "M11"]


def op_deck(design):
    """The dc bench with the operating-point values of the mismatch model printed after the outputs."""
    lines = _dc_deck().replace(".endc\n.end\n", "").splitlines()
    lines[0] = "biasgen operating point, outputs into 0.55 V (generated by klasize for the mismatch model)"
    for name in OP_DEVICES:
        device = design.devices[name]
        model = MODELS[device.kind]
        for quantity in ("ids", "gm"):
            terms = " + ".join(f"abs(@n.xdut.{instance.lower()}.n{model}[{quantity}])" for instance in device.instances())
            lines += [f"let {name.lower()}_{quantity} = {terms}", f"print {name.lower()}_{quantity}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(design, corner, netlist_path, folder, temp=None, vdd=None):
    deck = ngspice.with_header(op_deck(design), header(corner, netlist_path, temp, vdd))
    result = ngspice.run(deck, folder)
    names = [f"{name.lower()}_{quantity}" for name in OP_DEVICES for quantity in ("ids", "gm")]
    values = ngspice.expect(result, names)
    point = {name: {"ids": values[f"{name.lower()}_ids"], "gm": values[f"{name.lower()}_gm"]} for name in OP_DEVICES}
    point["iout_ua"] = outputs(result)
    return point


def _mirror(design, reference, copy, point):
    """Relative sigma of a PMOS copy's current against its reference, threshold and current factor."""
    terms = 0.0
    for name in (reference, copy):
        device = design.devices[name]
        area = device.w * device.l * device.units
        gm_over_id = point[name]["gm"] / point[name]["ids"]
        terms += (AVT[device.kind] * gm_over_id) ** 2 / area + ABETA[device.kind] ** 2 / area
    return numpy.sqrt(terms)


def _pair_volts(design, first, second, point):
    """Sigma of the gate-voltage error between two devices, the current-factor term referred to the gate."""
    volts = 0.0
    for name in (first, second):
        device = design.devices[name]
        area = device.w * device.l * device.units
        id_over_gm = point[name]["ids"] / point[name]["gm"]
        volts += AVT[device.kind] ** 2 / area + (ABETA[device.kind] * id_over_gm) ** 2 / area
    return numpy.sqrt(volts)


def output_sigma(design, point, corner="typ", temp=27.0):
    """Relative sigma of one output current from device mismatch at an operating point.

    The core current I obeys VGS1(I) = VGS2(I) + I Rs. A gate error dV on the pair and a ratio
    error e of the M3/M4 mirror move it by dI = (dV + e I/gm1)/(Rs + 1/gm2 - 1/gm1). The CTAT
    current is VGS7/R2, so a gate error on M7 or a current error in M10 moves it by dV/R2 or
    (dI7/gm7)/R2.
    """
    rs = design.resistors["RS"].ohm(corner, temp)
    r2 = design.resistors["R2"].ohm(corner, temp)
    core = point["M4"]["ids"]
    loop = rs + 1 / point["M2"]["gm"] - 1 / point["M1"]["gm"]
    if numpy.ndim(loop) == 0 and loop <= 0:
        raise DesignError("the core's loop resistance is not positive: no stable operating point")
    # arrays of designs get an infinite spread where the loop has no stable point
    loop = numpy.where(loop > 0, loop, 0.0)
    core_volts = _pair_volts(design, "M1", "M2", point)
    core_mirror = _mirror(design, "M3", "M4", point) * core / point["M1"]["gm"]
    with numpy.errstate(divide="ignore"):
        core_rel = numpy.hypot(core_volts, core_mirror) / loop / core

    ptat = point["M5"]["ids"]
    ctat = point["M11"]["ids"]
    m7 = design.devices["M7"]
    gate7 = AVT["nmos"] / numpy.sqrt(m7.w * m7.l * m7.units)
    feed7 = _mirror(design, "M3", "M10", point) * point["M7"]["ids"] / point["M7"]["gm"]
    ctat_from_core = core_rel * point["M7"]["ids"] / point["M7"]["gm"] / r2
    ctat_abs = numpy.hypot(gate7 / r2, feed7 / r2)

    # the core error reaches the output through both legs, so it adds in phase
    correlated = core_rel * ptat + ctat_from_core
    independent = numpy.sqrt((_mirror(design, "M3", "M5", point) * ptat) ** 2
                            + (_mirror(design, "M9", "M11", point) * ctat) ** 2
                            + ctat_abs ** 2)
    sigma = numpy.hypot(correlated, independent) / (ptat + ctat)
    return float(sigma) if numpy.ndim(sigma) == 0 else sigma


# operating point on paper, from the device grids

CORE_STEPS = 30
PAPER_PASSES = 3


def paper_point(design, point, grids):
    """Output current and the mismatch model's values from the grids at one point, for a design or arrays.

    The core current is the root of VGS1(I) = VGS2(I/K) + I Rs above the zero state, found by bisection
    on the gate voltage of M1, and the CTAT branch by a few passes of fixed-point iteration. No simulation is run. A
    leading axis of supplies (vdd given as a column) runs them together.
    """
    nmos, pmos = grids["nmos"], grids["pmos"]
    devices = design.devices
    vdd, temp, res = point["vdd"], point["temp"], point.get("res", "typ")
    rs = design.resistors["RS"].ohm(res, temp)
    r2 = design.resistors["R2"].ohm(res, temp)
    m1, m2, m3 = devices["M1"], devices["M2"], devices["M3"]
    shape = numpy.broadcast(vdd, rs).shape

    # bisection on the gate voltage of M1: below the root M2's K units carry more than M1, above it less
    pbias = vdd - 0.6
    low = numpy.full(shape, 0.05)
    high = numpy.full(shape, 1.25)
    for _ in range(CORE_STEPS):
        vgs1 = (low + high) / 2
        current = nmos.current(m1.l, m1.w, 0.0, vgs1, vgs1)
        drop = current * rs
        copy = nmos.current(m2.l, m2.w, drop, numpy.maximum(pbias - drop, 0.05), vgs1 - drop) * m2.units
        low = numpy.where(copy > current, vgs1, low)
        high = numpy.where(copy > current, high, vgs1)
    vgs1 = (low + high) / 2
    current = nmos.current(m1.l, m1.w, 0.0, vgs1, vgs1)
    vsg3 = pmos.vgs(current, m3.l, m3.w, 0.0, 0.5)
    for _ in range(2):
        vsg3 = pmos.vgs(current, m3.l, m3.w, 0.0, vsg3)

    m7, m8, m9, m10 = devices["M7"], devices["M8"], devices["M9"], devices["M10"]
    node_y = numpy.full(shape, 0.8)
    node_x = numpy.full(shape, 0.5)
    for _ in range(PAPER_PASSES):
        feed = pmos.at(m10.l, m10.w, 0.0, numpy.maximum(vdd - node_y, 0.05), vsg3)["ids"] * m10.units
        node_x = nmos.vgs(feed / m7.units, m7.l, m7.w, 0.0, node_y)
        ctat_current = node_x / r2
        vgs8 = nmos.vgs(ctat_current / m8.units, m8.l, m8.w, node_x, 0.4)
        node_y = node_x + vgs8
    vsg9 = pmos.vgs(ctat_current / m9.units, m9.l, m9.w, 0.0, 0.6)
    vsg9 = pmos.vgs(ctat_current / m9.units, m9.l, m9.w, 0.0, vsg9)

    load = vdd - LOAD_V
    bias = {
        "M1": (nmos, m1, 0.0, vgs1, vgs1),
        "M2": (nmos, m2, current * rs, numpy.maximum(vdd - vsg3 - current * rs, 0.05), vgs1 - current * rs),
        "M3": (pmos, m3, 0.0, vsg3, vsg3),
        "M4": (pmos, devices["M4"], 0.0, vdd - vgs1, vsg3),
        "M5": (pmos, devices["M5"], 0.0, load, vsg3),
        "M7": (nmos, m7, 0.0, node_y, node_x),
        "M9": (pmos, m9, 0.0, vsg9, vsg9),
        "M10": (pmos, m10, 0.0, numpy.maximum(vdd - node_y, 0.05), vsg3),
        "M11": (pmos, devices["M11"], 0.0, load, vsg9),
    }
    op = {}
    for name, (grid, device, vsb, vds, vgs) in bias.items():
        values = grid.at(device.l, device.w, vsb, vds, vgs)
        op[name] = {"ids": values["ids"] * device.units, "gm": values["gm"] * device.units}
    return op["M5"]["ids"] + op["M11"]["ids"], op


# equation model

def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def ptat_weak(design, slope, corner="typ", temp=27.0):
    """Core current in weak inversion, n UT ln(K)/Rs."""
    k = design.devices["M2"].units * design.devices["M2"].w / design.devices["M1"].w
    return slope * thermal_voltage(temp) * math.log(k) / design.resistors["RS"].ohm(corner, temp)


def ptat_strong(design, beta_per_square, corner="typ", temp=27.0, mobility_exponent=1.5):
    """Core current in strong inversion, 2 (1 - 1/sqrt(K))^2 / (beta Rs^2), with beta falling as T^-1.5."""
    m1, m2 = design.devices["M1"], design.devices["M2"]
    k = m2.units * m2.w / m1.w
    scale = ((27.0 + 273.15) / (temp + 273.15)) ** mobility_exponent
    beta = beta_per_square * scale * m1.w / m1.l
    rs = design.resistors["RS"].ohm(corner, temp)
    return 2 * (1 - 1 / math.sqrt(k)) ** 2 / (beta * rs * rs)


def ctat(design, vgs_27, vgs_slope, corner="typ", temp=27.0):
    """VGS7/R2 with VGS7 falling linearly in temperature."""
    return (vgs_27 + vgs_slope * (temp - 27.0)) / design.resistors["R2"].ohm(corner, temp)


def summed(design, slope, vgs_27, vgs_slope, corner="typ", temp=27.0):
    """One output: the weak-inversion core current through M5 plus the CTAT current through M11."""
    ratio_ptat = design.devices["M5"].w * design.devices["M5"].units / (design.devices["M3"].w * design.devices["M3"].units)
    ratio_ctat = design.devices["M11"].w * design.devices["M11"].units / (design.devices["M9"].w * design.devices["M9"].units)
    return ratio_ptat * ptat_weak(design, slope, corner, temp) + ratio_ctat * ctat(design, vgs_27, vgs_slope, corner, temp)


# Monte Carlo of the output current

def mc_deck(netlist_path, corner, samples, seed, temp=None, vdd=None):
    """The dc bench with one reference a sample, drawn from the mismatch library under a fixed seed."""
    if samples < 2:
        raise DesignError("a sigma needs at least 2 samples")
    lines = ["biasgen output current over mismatch samples (generated by klasize for the mismatch model)",
             "Vdd vdd 0 dc {vdd}", "Vss vss 0 0"]
    for index in range(samples):
        tag = f"s{index:04d}"
        lines += [f"Vload_{tag} out_{tag} 0 dc {LOAD_V}", f"xdut_{tag} out_{tag} out2_{tag} vdd vss {BLOCK}",
                  f"Vload2_{tag} out2_{tag} 0 dc {LOAD_V}"]
    lines += [".control", "op"]
    for index in range(samples):
        tag = f"s{index:04d}"
        lines += [f"let {tag}_iout_ua = i(Vload_{tag})*1e6", f"print {tag}_iout_ua"]
    lines += [".endc", ".end", ""]
    header_lines = kit.corner_header(dict(corner, **({"temp": temp} if temp is not None else {}),
                                                   **({"vdd": vdd} if vdd is not None else {})), mismatch=True)
    header_lines += f".option seed={seed}\n.include {Path(netlist_path).resolve()}\n"
    return ngspice.with_header("\n".join(lines), header_lines), [f"s{index:04d}" for index in range(samples)]


def mc_outputs(netlist_path, corner, samples, seed, folder, temp=None, vdd=None):
    deck, tags = mc_deck(netlist_path, corner, samples, seed, temp, vdd)
    result = ngspice.run(deck, folder, timeout=3600)
    copies, shared = ngspice.split(result, tags, ["iout_ua"])
    if shared:
        raise ngspice.SimulationError(f"Monte Carlo deck failed: {'; '.join(shared)}")
    failed = [tag for tag, value in copies.items() if isinstance(value, str)]
    if failed:
        raise ngspice.SimulationError(f"{len(failed)} of {samples} samples failed, first {failed[0]}: {copies[failed[0]]}")
    return [copies[tag]["iout_ua"] for tag in tags]


# mismatch check at the worst points

MC_POINTS = [
    ("tt", 27.0, 1.2),
    ("ss_hot", 125.0, 1.14),
    ("ff_cold", -40.0, 1.26),
]
MC_MODEL_TOLERANCE = 0.20


def mismatch_check(design, netlist_path, corners, samples, seed, work_dir, sigmas=3.0, low=9.0, high=11.0,
                   model_netlist=None):
    """Monte Carlo sigma of one output against the model at each point, and the window at three sigma.

    Returns the table rows and a list of failures; a sigma outside the model's tolerance or an output
    that leaves the window at three sigma is a failure.
    """
    by_name = {corner["name"]: corner for corner in corners}
    rows, failures = [], []
    for name, temp, vdd in MC_POINTS:
        if name not in by_name:
            raise DesignError(f"corner {name} is not in the limits")
        corner = by_name[name]
        folder = Path(work_dir) / f"{name}_{temp:g}_{vdd:g}"
        # an extracted netlist renumbers the devices, so the model reads its operating point off the schematic
        point = operating_point(design, corner, model_netlist or netlist_path, folder / "op", temp=temp, vdd=vdd)
        model = output_sigma(design, point, corner.get("res", "typ"), temp)
        nominal = simulate("dc", corner, netlist_path, folder / "dc", temp=temp, vdd=vdd)[0]
        values = mc_outputs(netlist_path, corner, samples, seed, folder / "mc", temp=temp, vdd=vdd)
        if len(set(values)) < 0.99 * len(values):
            raise ngspice.SimulationError(f"{name}: samples repeat, so mismatch is not in effect")
        mean = sum(values) / len(values)
        spread = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean
        rows.append((name, temp, vdd, nominal, spread, model,
                     nominal * (1 - sigmas * spread), nominal * (1 + sigmas * spread)))
    return rows, judge_mismatch(rows, low, high, sigmas)


def judge_mismatch(rows, low, high, sigmas=3.0, tolerance=MC_MODEL_TOLERANCE):
    """Failures among (name, temp, vdd, nominal, sigma, model, lowest, highest) rows."""
    if not rows:
        return ["no Monte Carlo point was run"]
    failures = []
    for name, temp, vdd, nominal, spread, model, lowest, highest in rows:
        where = f"{name} {temp:g}C {vdd:g}V"
        if not all(math.isfinite(value) for value in (nominal, spread, model, lowest, highest)) or spread <= 0:
            failures.append(f"{where}: no finite sigma")
            continue
        if abs(model / spread - 1) > tolerance:
            failures.append(f"{where}: model {100 * model:.2f}% against {100 * spread:.2f}%")
        if lowest < low or highest > high:
            failures.append(f"{where}: {lowest:.3f} to {highest:.3f} uA at {sigmas:g} sigma")
    return failures
