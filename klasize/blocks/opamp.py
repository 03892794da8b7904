import math
import sys
from dataclasses import dataclass, field, replace
from functools import partial
from pathlib import Path

import numpy

from .. import kit, ngspice

BLOCK = "opamp"
TITLE = "two-stage Miller op-amp"
PORTS = ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]
CLOAD = 2e-12
IBIAS = 10e-6

# drain, gate, source, bulk of each device
TOPOLOGY = {
    "M1": ("nmos", "n2", "INN", "tail", "VSS"),
    "M2": ("nmos", "n1", "INP", "tail", "VSS"),
    "M3": ("pmos", "n2", "n2", "VDD", "VDD"),
    "M4": ("pmos", "n1", "n2", "VDD", "VDD"),
    "M5": ("nmos", "tail", "IBIAS", "VSS", "VSS"),
    "M6": ("pmos", "OUT", "n1", "VDD", "VDD"),
    "M7": ("nmos", "OUT", "IBIAS", "VSS", "VSS"),
    "M8": ("nmos", "IBIAS", "IBIAS", "VSS", "VSS"),
}
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
# matched rows end in a shorted dummy of one unit of these devices at each side
DUMMIES = ["M1", "M3"]
PAIRS = [("M1", "M2"), ("M3", "M4")]

# mismatch library: threshold and current factor, one device, per sqrt(um2)
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}
ABETA = {"nmos": 0.005, "pmos": 0.0033}

BOLTZMANN = 1.380649e-23


class DesignError(Exception):
    pass


def _this():
    return sys.modules[__name__]


@dataclass
class Mos:
    name: str
    w: float
    l: float
    ng: int = 1
    units: int = 1
    kind: str = None

    def __post_init__(self):
        if self.kind is None:
            self.kind = TOPOLOGY[self.name][0]

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def area_gate_um2(self):
        return self.w * self.l * self.units

    @property
    def activ_um2(self):
        return kit.mos_activ_um2(self.w, self.l, self.ng) * self.units

    def instances(self):
        if self.units == 1:
            return [f"X{self.name}"]
        return [f"X{self.name}{chr(ord('A') + k)}" for k in range(self.units)]


# floorplan of layout/opamp.py, layout/common.py and the kit's PCells, in um
# These copy the layout script's spacings, so tests/cases/opamp_boxes.toml must be remade
# with tests/cases/make_opamp_boxes.py whenever the script or the PCells change.
ROW_GAP_UM = 0.5
MIRROR_TO_OUTPUT_UM = 1.2
PAIR_OVER_BIAS_UM = 1.15
PAIR_GATE_CLEAR_UM = 0.74
NMOS_CLEAR_UM = 0.6
PMOS_CLEAR_UM = 0.9
PTAP_UM = 0.78
NTAP_UM = 1.0
WELL_OVER_TAP_UM = 0.24
WELL_TO_PTAP_UM = 0.6
GATE_BAR_UNDER_PMOS_UM = 0.31
OUT_RISER_CLEAR_UM = 0.6
RISER_TO_RPPD_UM = 1.15
RPPD_SIDE_UM = 0.2
RPPD_END_UM = 0.61
RPPD_CONTACT_UM = 0.28
NZ_PAD_HALF_UM = 0.82
RZ_TO_PLATE_UM = 1.12
GUARD_CLEAR_UM = 0.6
PTAP_PSD_OVER_UM = 0.03


@dataclass
class Design:
    devices: dict
    rz_w: float
    rz_l: float
    cc_w: float
    cc_l: float
    ibias_ua: float = 10.0
    ibias_range_ua: list = field(default_factory=lambda: [9.0, 12.0])
    method: str = "hand"
    note: str = ""
    run: dict = field(default_factory=dict)

    topology = TOPOLOGY
    dummies = DUMMIES

    def mos(self, name):
        return self.devices[name]

    @property
    def cc_typ(self):
        return kit.cmim_farad(self.cc_w, self.cc_l)

    def cc(self, corner):
        scale = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}[corner.get("cap", "typ")]
        return kit.cmim_farad(self.cc_w, self.cc_l, scale)

    def rz(self, corner):
        return kit.rppd_ohm(self.rz_w, self.rz_l, corner.get("res", "typ"))

    def drawn_area_um2(self):
        """Activ of every MOS PCell (the four dummies too), the MIM area and the rppd body."""
        mos = sum(device.activ_um2 for device in self.devices.values())
        for name in self.dummies:
            device = self.devices[name]
            mos += 2 * kit.mos_activ_um2(device.w, device.l, device.ng)
        return mos + self.cc_w * self.cc_l + self.rz_w * self.rz_l

    def bbox_estimate_um2(self):
        """Bounding box of layout/opamp.py: the rows in their tap rings, Rz and Cc beside them, the guard ring round all."""
        def length(name):
            device = self.devices[name]
            return device.ng * device.l + 2 * kit.DIFF_END_UM + (device.ng - 1) * kit.DIFF_INNER_UM

        def tallest(*names):
            return numpy.maximum.reduce([self.devices[name].finger for name in names])

        # rows centred on the bias row
        bias = length("M8") + length("M5") + length("M7") + 2 * ROW_GAP_UM
        pair = 4 * length("M1") + 2 * length("M2") + 5 * ROW_GAP_UM
        mirror = 4 * length("M3") + 2 * length("M4") + 5 * ROW_GAP_UM
        center = bias / 2
        nmos_left = numpy.minimum(0.0, center - pair / 2) - NMOS_CLEAR_UM - PTAP_UM
        nmos_right = numpy.maximum(bias, center + pair / 2) + NMOS_CLEAR_UM + PTAP_UM
        well_edge = PMOS_CLEAR_UM + NTAP_UM + WELL_OVER_TAP_UM
        well_left = center - mirror / 2 - well_edge
        well_right = center + mirror / 2 + MIRROR_TO_OUTPUT_UM + length("M6") + well_edge

        # out riser, Rz and Cc to the right
        plate_margin = 2 * kit.CMIM_ENCLOSURE_UM
        rz_x = numpy.maximum(nmos_right, well_right) + OUT_RISER_CLEAR_UM + RISER_TO_RPPD_UM + RPPD_SIDE_UM + self.rz_w / 2
        width = rz_x + RZ_TO_PLATE_UM + self.cc_w + plate_margin - numpy.minimum(nmos_left, well_left)

        # heights from the bias row's Activ top
        nmos_bottom = -tallest("M8", "M5", "M7") - NMOS_CLEAR_UM - PTAP_UM
        nmos_top = PAIR_OVER_BIAS_UM + tallest("M1", "M2") + PAIR_GATE_CLEAR_UM + PTAP_UM
        mirror_level = nmos_top + WELL_TO_PTAP_UM + well_edge
        well_top = mirror_level + tallest("M3", "M4", "M6") + well_edge
        gate_y = mirror_level - GATE_BAR_UNDER_PMOS_UM
        rz_bottom = gate_y - self.rz_l - RPPD_CONTACT_UM - RPPD_END_UM
        nz_bottom = gate_y - self.rz_l - 2 * RPPD_CONTACT_UM - NZ_PAD_HALF_UM
        plate_bottom = numpy.minimum(nmos_bottom, rz_bottom)
        height = (numpy.maximum(well_top, plate_bottom + self.cc_l + plate_margin)
                  - numpy.minimum(plate_bottom, nz_bottom))

        ring = 2 * (GUARD_CLEAR_UM + PTAP_UM + PTAP_PSD_OVER_UM)
        area = (width + ring) * (height + ring)
        return float(area) if numpy.ndim(area) == 0 else area

    def check(self):
        for name in self.topology:
            if name not in self.devices:
                raise DesignError(f"device {name} is missing")
        for device in self.devices.values():
            if device.ng < 1 or device.units < 1:
                raise DesignError(f"{device.name}: ng and units must be at least 1")
            try:
                finger = kit.snap_finger(device.finger)
                length = kit.snap_length(device.l)
            except ValueError as error:
                raise DesignError(f"{device.name}: {error}") from None
            if abs(finger * device.ng - device.w) > 1e-6 or abs(length - device.l) > 1e-6:
                raise DesignError(f"{device.name}: w={device.w} l={device.l} ng={device.ng} is off the PCell grid")
        if self.rz_w < kit.RPPD_WIDTH_MIN_UM or self.rz_l < kit.RPPD_WIDTH_MIN_UM:
            raise DesignError(f"Rz {self.rz_w} x {self.rz_l} um is under the rppd minimum")
        if min(self.cc_w, self.cc_l) < kit.CMIM_SIDE_MIN_UM:
            raise DesignError(f"Cc {self.cc_w} x {self.cc_l} um is under the cmim minimum")
        for value in (self.rz_w, self.rz_l, self.cc_w, self.cc_l):
            if abs(kit.snap(value) - value) > 1e-6:
                raise DesignError(f"passive size {value} um is off the {kit.GRID_UM} um grid")
        return self


def snapped_mos(name, w, l, ng=1, units=1, kind=None):
    """A device with its finger width and length snapped to the PCell grid."""
    finger = kit.snap_finger(w / ng)
    return Mos(name, round(finger * ng, 6), kit.snap_length(l), ng, units, kind)


# design file

def load(path, block=None):
    block = block or _this()
    path = Path(path)
    data = kit.read_design(path, block.BLOCK, DesignError)
    try:
        devices = {}
        for name, entry in data["device"].items():
            if name in ("Rz", "Cc"):
                continue
            if name not in block.TOPOLOGY:
                raise DesignError(f"{path}: unknown device {name}")
            devices[name] = Mos(name, float(entry["w"]), float(entry["l"]),
                                int(entry.get("ng", 1)), int(entry.get("units", 1)), block.TOPOLOGY[name][0])
        design = block.Design(
            devices=devices,
            rz_w=float(data["device"]["Rz"]["w"]),
            rz_l=float(data["device"]["Rz"]["l"]),
            cc_w=float(data["device"]["Cc"]["w"]),
            cc_l=float(data["device"]["Cc"]["l"]),
            ibias_ua=float(data.get("ibias_ua", 10.0)),
            ibias_range_ua=[float(x) for x in data.get("ibias_range_ua", [9.0, 12.0])],
            method=data.get("method", ""),
            note=data.get("note", ""),
            run=dict(data.get("run", {})),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: incomplete or malformed entry: {error}") from None
    return design.check()


def dump(design, generator, block=None):
    block = block or _this()
    lines = [
        f"# written by {generator}",
        f'block = "{block.BLOCK}"',
        f'method = "{design.method}"',
    ]
    if design.note:
        lines.append(f'note = "{design.note}"')
    lines += [
        f"ibias_ua = {design.ibias_ua}",
        f"ibias_range_ua = [{', '.join(str(x) for x in design.ibias_range_ua)}]",
        "",
    ]
    if design.run:
        lines.append("[run]")
        for key, value in design.run.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    for name in block.TOPOLOGY:
        device = design.devices[name]
        lines += [
            f"[device.{name}]",
            f'kind = "{device.kind}"',
            f"w = {device.w:g}",
            f"l = {device.l:g}",
            f"ng = {device.ng}",
            f"units = {device.units}",
            "",
        ]
    lines += [
        "[device.Rz]", 'kind = "rppd"', f"w = {design.rz_w:g}", f"l = {design.rz_l:g}", "",
        "[device.Cc]", 'kind = "cmim"', f"w = {design.cc_w:g}", f"l = {design.cc_l:g}", "",
    ]
    return "\n".join(lines)


# schematic netlist

def netlist(design, generator=None, block=None, source=None):
    block = block or _this()
    generator = generator or f"klasize netlist {block.BLOCK}"
    source = source or f"designs/{block.BLOCK}.toml"
    lines = [
        f"* {block.BLOCK}: {block.TITLE}, generated by {generator} from {source}",
        f".subckt {block.BLOCK} {' '.join(PORTS)}",
    ]
    for name, (kind, drain, gate, source, bulk) in block.TOPOLOGY.items():
        device = design.devices[name]
        for instance in device.instances():
            lines.append(
                f"{instance} {drain} {gate} {source} {bulk} {MODELS[kind]} "
                f"w={device.w:g}u l={device.l:g}u ng={device.ng}"
            )
    lines.append(f"XRZ n1 nz VSS rppd w={design.rz_w:g}u l={design.rz_l:g}u")
    lines.append(f"XCC nz OUT cap_cmim w={design.cc_w:g}u l={design.cc_l:g}u")
    lines.append(f".ends {block.BLOCK}")
    return "\n".join(lines) + "\n"


# benches

def _node(base, tag):
    return f"{base}_{tag}" if tag else base


def _figure(base, tag):
    return f"{tag}_{base}" if tag else base


@dataclass(frozen=True)
class Fixture:
    """The cell that a bench drives and its nodes after OUT. A block with its own reference gets no
    IBIAS source, and its spare taps are held at fixed voltages, (node, volts) each."""
    cell: str = BLOCK
    nodes: tuple = ("ibias", "vdd", "vss")
    bias_source: bool = True
    taps: tuple = ()


OPAMP = Fixture()


def _supply(tag, ibias, ac_on_vdd=False, fixture=OPAMP):
    ac = " ac 1" if ac_on_vdd else ""
    current = "{ibias}" if ibias is None else f"{ibias:g}"
    vdd, vss, bias = _node("vdd", tag), _node("vss", tag), _node("ibias", tag)
    lines = [
        f"{_node('Vdd', tag)} {vdd} 0 dc {{vdd}}{ac}",
        f"{_node('Vss', tag)} {vss} 0 0",
    ]
    if fixture.bias_source:
        lines.append(f"{_node('Ibias', tag)} {vdd} {bias} {current}")
    for node, volts in fixture.taps:
        lines.append(f"{_node('V' + node, tag)} {_node(node, tag)} 0 dc {volts:g}")
    return lines


def _dut(tag, cell, inp, inn, out, fixture=OPAMP):
    nodes = [_node(base, tag) for base in (inp, inn, out, *fixture.nodes)]
    return f"{_node('xdut', tag)} {' '.join(nodes)} {cell}"


@dataclass
class Bench:
    name: str
    title: str
    figures: list
    body: object
    analysis: object
    measure: object
    window: bool = False
    fixture: Fixture = OPAMP

    def deck(self, copies=None, extra=None):
        """The bench for one or many copies: (tag, cell, ibias) each, sharing one analysis."""
        single = copies is None
        cell = self.fixture.cell
        if single:
            copies = [("", cell, None)]
        lines = [f"{cell} {self.title} (generated by klasize benches {cell})"]
        if single and self.fixture.bias_source:
            lines.append(".param ibias=10u")
        if self.window:
            lines.append(".param dvcm=0")
        for tag, copy_cell, ibias in copies:
            lines += self.body(tag, copy_cell, ibias, self.fixture)
        lines.append(".control")
        lines += self.analysis([tag for tag, _cell, _ibias in copies])
        for tag, _cell, _ibias in copies:
            lines += self.measure(tag)
            if extra is not None:
                lines += extra(tag)
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


def _follower(tag, cell, ibias, fixture, ac_on_vdd=False, drive="dc {vdd/2}", source="Vcm"):
    n = lambda base: _node(base, tag)
    return [
        *_supply(tag, ibias, ac_on_vdd, fixture),
        f"{n(source)} {n('inp')} 0 {drive}",
        _dut(tag, cell, "inp", "out", "out", fixture),
        f"{n('Cl')} {n('out')} 0 2p",
    ]


def _loop_body(tag, cell, ibias, fixture):
    n = lambda base: _node(base, tag)
    return [
        *_supply(tag, ibias, fixture=fixture),
        f"{n('Vcm')} {n('inp')} 0 dc {{vdd/2 + dvcm}}",
        _dut(tag, cell, "inp", "inn", "out", fixture),
        f"{n('Cl')} {n('out')} 0 2p",
        "* probe: voltage injection between OUT and INN, current injection into OUT",
        f"{n('Vprobe')} {n('inn')} {n('out')} dc 0 ac 1",
        f"{n('Iprobe')} 0 {n('out')} dc 0 ac 0",
    ]


def _loop_analysis(tags):
    lines = ["ac dec 40 10 1g"]
    for tag in tags:
        lines += [f"alter {_node('Iprobe', tag)} acmag=1", f"alter {_node('Vprobe', tag)} acmag=0"]
    lines.append("ac dec 40 10 1g")
    return lines


def _loop_measure(tag):
    n = lambda base: _node(base, tag)
    f = lambda base: _figure(base, tag)
    return [
        "* return ratio from v(out) of the voltage run and the probe current of the current run",
        f"let {n('sum')} = ac1.v({n('out')}) - ac2.i({n('Vprobe')})",
        f"let {n('loopgain')} = -{n('sum')}/(1 + {n('sum')})",
        f"let {n('loopdb')} = db({n('loopgain')})",
        f"let {n('loopph')} = cph({n('loopgain')})*180/pi",
        f"meas ac {f('gain_db')} find {n('loopdb')} at=10",
        f"meas ac {f('unity_hz')} when {n('loopdb')}=0",
        f"meas ac {f('unity_ph')} find {n('loopph')} when {n('loopdb')}=0",
        f"let {f('gbw_mhz')} = {f('unity_hz')}/1e6",
        f"let {f('pm_deg')} = 180 + {f('unity_ph')}",
        f"print {f('gbw_mhz')} {f('pm_deg')}",
    ]


def _dc_measure(tag):
    n = lambda base: _node(base, tag)
    f = lambda base: _figure(base, tag)
    return [
        f"let {f('idd_ua')} = -i({n('Vdd')})*1e6",
        f"let {f('vos_mv')} = (v({n('out')}) - v({n('inp')}))*1e3",
        f"print {f('idd_ua')} {f('vos_mv')}",
    ]


def _slew_measure(tag):
    n = lambda base: _node(base, tag)
    f = lambda base: _figure(base, tag)
    out = n("out")
    return [
        f"meas tran {f('rise20')} when v({out})=0.48 rise=1",
        f"meas tran {f('rise80')} when v({out})=0.72 rise=1",
        f"meas tran {f('fall80')} when v({out})=0.72 fall=1",
        f"meas tran {f('fall20')} when v({out})=0.48 fall=1",
        f"let {f('rise_vus')} = 0.24/({f('rise80')} - {f('rise20')})/1e6",
        f"let {f('fall_vus')} = 0.24/({f('fall20')} - {f('fall80')})/1e6",
        f"if {f('rise_vus')} < {f('fall_vus')}",
        f"  let {f('slew_vus')} = {f('rise_vus')}",
        "else",
        f"  let {f('slew_vus')} = {f('fall_vus')}",
        "end",
        f"print {f('slew_vus')}",
    ]


def _psrr_measure(tag):
    n = lambda base: _node(base, tag)
    f = lambda base: _figure(base, tag)
    return [
        f"let {n('rejection')} = -db(v({n('out')}))",
        f"meas ac {f('psrr_db')} find {n('rejection')} at=1k",
    ]


def _noise_analysis(tags):
    if len(tags) != 1:
        raise ValueError("the noise bench holds one copy: .noise has one output")
    tag = tags[0]
    return [f"noise v({_node('out', tag)}) {_node('Vcm', tag)} lin 1 1meg 1meg", "setplot noise1"]


def _noise_measure(tag):
    f = lambda base: _figure(base, tag)
    return [f"let {f('vn_nv')} = inoise_spectrum*1e9", f"print {f('vn_nv')}"]


def _dc_analysis(tags):
    lines = ["op", "* the bias source hangs on vdd, so its current is in i(Vdd)"]
    return lines


BENCH_LIST = [
    Bench("loop", "loop gain, unity follower with a two-injection probe, 2 pF",
          ["gain_db", "gbw_mhz", "pm_deg"], _loop_body, _loop_analysis, _loop_measure, window=True),
    Bench("dc", "supply current and offset, unity follower",
          ["idd_ua", "vos_mv"],
          lambda tag, cell, ibias, fixture: _follower(tag, cell, ibias, fixture, drive="dc {vdd/2 + dvcm}"),
          _dc_analysis, _dc_measure, window=True),
    Bench("slew", "slew rate, unity follower, 0.4 to 0.8 V step, 2 pF",
          ["slew_vus"],
          lambda tag, cell, ibias, fixture: _follower(tag, cell, ibias, fixture,
                                                      drive="dc 0.4 pulse(0.4 0.8 1u 1n 1n 4u 10u)", source="Vin"),
          lambda tags: ["tran 2n 10u"], _slew_measure),
    Bench("psrr", "supply rejection at 1 kHz, unity follower",
          ["psrr_db"], lambda tag, cell, ibias, fixture: _follower(tag, cell, ibias, fixture, ac_on_vdd=True),
          lambda tags: ["ac dec 20 100 100k"], _psrr_measure),
    Bench("noise", "input-referred noise at 1 MHz, unity follower",
          ["vn_nv"],
          lambda tag, cell, ibias, fixture: _follower(tag, cell, ibias, fixture, drive="dc {vdd/2} ac 1"),
          _noise_analysis, _noise_measure),
]
BENCHES = {bench.name: bench for bench in BENCH_LIST}


def benches(fixture):
    """The op-amp's benches around another cell that holds it, such as the op-amp with its own reference."""
    return {bench.name: replace(bench, fixture=fixture) for bench in BENCH_LIST}


def header(corner, netlist_path, ibias=None, mismatch=False):
    lines = kit.corner_header(corner, mismatch=mismatch)
    lines += f".include {Path(netlist_path).resolve()}\n"
    if ibias is not None:
        lines += f".param ibias={ibias:g}\n"
    return lines


def simulate(bench, corner, netlist_path, folder, ibias=None, block=None):
    """Run one committed bench on a netlist at one corner; every figure it names must come back."""
    benches = (block or _this()).BENCHES
    deck = benches[bench].deck()
    if ibias is not None:
        deck = deck.replace(".param ibias=10u\n", "")
    deck = ngspice.with_header(deck, header(corner, netlist_path, ibias))
    result = ngspice.run(deck, folder)
    return ngspice.expect(result, benches[bench].figures)


# operating point

OP_QUANTITIES = ["ids", "gm", "gds", "cgg", "cdd", "cjd", "sid", "sfl", "vds", "gmb", "css", "cgsol", "cjs"]
# a device's units share their terminals, so these are taken from one unit rather than summed
PER_UNIT = ["vds"]


def op_deck(design, block=None):
    block = block or _this()
    lines = [
        f"{block.BLOCK} operating point, unity follower (generated by klasize for the equation model)",
        ".param ibias=10u",
        *_supply("", None),
        "Vcm inp 0 dc {vdd/2}",
        f"xdut inp out out ibias vdd vss {block.BLOCK}",
        ".control",
        "op",
    ]
    for name, (kind, *_nets) in block.TOPOLOGY.items():
        model = MODELS[kind]
        for instance in design.devices[name].instances():
            for quantity in OP_QUANTITIES:
                lines.append(f"let {instance.lower()}_{quantity} = @n.xdut.{instance.lower()}.n{model}[{quantity}]")
                lines.append(f"print {instance.lower()}_{quantity}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(design, corner, netlist_path, folder, ibias=None, block=None):
    """Small-signal values of every device, summed over its units."""
    deck = op_deck(design, block)
    if ibias is not None:
        deck = deck.replace(".param ibias=10u\n", "")
    deck = ngspice.with_header(deck, header(corner, netlist_path, ibias))
    names = [f"{instance.lower()}_{quantity}"
             for device in design.devices.values() for instance in device.instances()
             for quantity in OP_QUANTITIES]
    values = ngspice.expect(ngspice.run(deck, folder), names)
    point = {}
    for name, device in design.devices.items():
        instances = [instance.lower() for instance in device.instances()]
        point[name] = {q: (abs(values[f"{instances[0]}_{q}"]) if q in PER_UNIT
                           else sum(abs(values[f"{i}_{q}"]) for i in instances)) for q in OP_QUANTITIES}
    return point


# equation model

def _loop_gain(frequency, a0, poles, zeros):
    s = 2j * numpy.pi * frequency
    value = a0 + 0j
    # a design on paper with a dead stage has zero poles, and its nan figures fail its constraints
    with numpy.errstate(divide="ignore", invalid="ignore", over="ignore"):
        for pole in poles:
            value = value / (1 + s / (2 * numpy.pi * pole))
        for zero in zeros:
            value = value * (1 + s / (2 * numpy.pi * zero))
    return value


def _crossing(a0, poles, zeros):
    """Unity crossing of the loop gain by bisection on a log scale; nan where the gain starts below 1."""
    low = numpy.ones_like(numpy.asarray(a0, dtype=float))
    high = low * 1e11
    starts_above = numpy.abs(_loop_gain(low, a0, poles, zeros)) >= 1
    for _ in range(40):
        middle = numpy.sqrt(low * high)
        above = numpy.abs(_loop_gain(middle, a0, poles, zeros)) > 1
        low = numpy.where(above, middle, low)
        high = numpy.where(above, high, middle)
    return numpy.where(starts_above, numpy.sqrt(low * high), numpy.nan)


def drain_c(op, name):
    return op[name]["cdd"] + op[name]["cjd"]


def closed_loop(design, op, corner, gm1, a1, c1, poles=(), zeros=()):
    """Second stage, Rz, Cc and the loop gain of the unity follower, for a first stage of transconductance
    gm1, gain a1 and output capacitance c1, with the first stage's own poles and zeros added."""
    gm6 = op["M6"]["gm"]
    gds6, gds7 = op["M6"]["gds"], op["M7"]["gds"]
    cc = design.cc(corner)
    rz = design.rz(corner)

    a0 = a1 * gm6 / (gds6 + gds7)
    gbw = gm1 / (2 * numpy.pi * cc)
    c2 = CLOAD + drain_c(op, "M6") + drain_c(op, "M7")
    p2 = gm6 * cc / (2 * numpy.pi * (c1 * c2 + cc * (c1 + c2)))
    p2_simple = gm6 / (2 * numpy.pi * c2)
    z_rhp = gm6 / (2 * numpy.pi * cc)
    denominator = 1 / gm6 - rz
    with numpy.errstate(divide="ignore"):
        z = numpy.where(denominator != 0, 1 / (2 * numpy.pi * cc * denominator), numpy.inf)
    p_rz = 1 / (2 * numpy.pi * rz * c1)
    rz_cancel_simple = (1 + c2 / cc) / gm6
    # cancels the second pole with C1 counted, not only gm6/C2
    rz_cancel = 1 / gm6 + 1 / (2 * numpy.pi * cc * p2)

    p1 = gbw / a0
    # a right-half-plane zero enters as a negative corner; an infinite one drops out
    all_poles = [p1, p2, p_rz, *poles]
    all_zeros = [-z, *zeros]
    unity = _crossing(a0, all_poles, all_zeros)
    phase = numpy.degrees(numpy.angle(_loop_gain(unity, a0, all_poles, all_zeros)))
    pm = numpy.where(phase <= 0, 180 + phase, phase - 180)
    return {
        "gain_db": 20 * numpy.log10(a0),
        "gbw_mhz": gbw / 1e6,
        "pm_deg": pm,
        "unity_mhz": unity / 1e6,
        "p2_mhz": p2 / 1e6,
        "p2_simple_mhz": p2_simple / 1e6,
        "z_mhz": z_rhp / 1e6,
        "z_rz_mhz": z / 1e6,
        "rz_cancel_ohm": rz_cancel,
        "rz_cancel_simple_ohm": rz_cancel_simple,
        "rz_ohm": rz,
        "c1_ff": c1 * 1e15,
        "c2_ff": c2 * 1e15,
    }


def finished(figures, a0):
    if numpy.ndim(a0) == 0:
        return {name: float(value) for name, value in figures.items()}
    return figures


def model(design, op, corner, temperature=None):
    """The plan's hand equations evaluated on one operating point, or on arrays of them elementwise."""
    gm1, gm3 = op["M1"]["gm"], op["M3"]["gm"]
    a1 = gm1 / (op["M2"]["gds"] + op["M4"]["gds"])
    c1 = op["M6"]["cgg"] + drain_c(op, "M2") + drain_c(op, "M4")
    cn2 = op["M3"]["cgg"] + op["M4"]["cgg"] + drain_c(op, "M1") + drain_c(op, "M3")
    p_mirror = gm3 / (2 * numpy.pi * cn2)
    figures = closed_loop(design, op, corner, gm1, a1, c1, poles=[p_mirror], zeros=[2 * p_mirror])

    cc = design.cc(corner)
    i5, i7, i8 = op["M5"]["ids"], op["M7"]["ids"], op["M8"]["ids"]
    slew = numpy.minimum(i5 / cc, i7 / (CLOAD + cc)) / 1e6

    noise_density = 0.0
    for name in ("M1", "M2", "M3", "M4"):
        noise_density = noise_density + op[name]["sid"] + op[name]["sfl"] / 1e6
    vn = numpy.sqrt(noise_density) / gm1

    figures.update({
        "idd_ua": (i5 + i7 + i8) * 1e6,
        "slew_vus": slew,
        "vn_nv": vn * 1e9,
        "offset_mv": offset_sigma(design, op) * 1e3,
    })
    return finished(figures, a1)


# operating point on paper, from the device grids

PAPER_PASSES = 4
# thermal noise factor of the drain current, for the noise figure on paper only
NOISE_GAMMA = 2.0 / 3.0


def per_finger(design, name):
    """Length, finger width and finger count of a device, for the grids."""
    device = design.devices[name]
    return device.l, device.w / device.ng, device.ng * device.units


def bias_diode(design, ibias, nmos):
    """VGS of the diode M8 that IBIAS runs into."""
    l8, f8, n8 = per_finger(design, "M8")
    vgs8 = numpy.full(numpy.broadcast(ibias, f8).shape, 0.5)
    for _ in range(PAPER_PASSES):
        vgs8 = nmos.vgs(ibias / n8, l8, f8, 0.0, vgs8)
    return vgs8


def small_signal(design, point, bias):
    """Grid values of each device at its (grid, VSB, VDS, VGS), over all its fingers, with its VDS and the
    thermal noise of its drain current."""
    temperature = point["temp"] + 273.15
    op = {}
    for name, (grid, vsb, vds, vgs) in bias.items():
        length, finger, count = per_finger(design, name)
        values = grid.at(length, finger, vsb, numpy.maximum(vds, 0.05), vgs)
        op[name] = {quantity: value * count for quantity, value in values.items()}
        op[name]["vds"] = vds
        op[name]["sid"] = 4 * BOLTZMANN * temperature * NOISE_GAMMA * op[name]["gm"]
        op[name]["sfl"] = numpy.zeros_like(op[name]["gm"])
    return op


def paper_point(design, point, ibias, grids, dvcm=0.0):
    """Every device's small-signal values from the grids at one point, for one design or arrays of them.

    The follower's output is taken at its input, and the node voltages are found by a few passes of
    fixed-point iteration through the bias chain, so no simulation is run.
    """
    nmos, pmos = grids["nmos"], grids["pmos"]
    vdd = point["vdd"]
    vcm = vdd / 2 + dvcm
    vgs8 = bias_diode(design, ibias, nmos)

    per_finger_of = partial(per_finger, design)
    l1, f1, n1_count = per_finger_of("M1")
    l3, f3, n3 = per_finger_of("M3")
    l5, f5, n5 = per_finger_of("M5")
    l6, f6, n6 = per_finger_of("M6")
    l7, f7, n7 = per_finger_of("M7")
    out = vcm
    tail = vcm - 0.5
    node2 = vdd - 0.5
    node1 = vdd - 0.5
    for _ in range(PAPER_PASSES):
        i5 = nmos.current(l5, f5, 0.0, tail, vgs8) * n5
        vgs1 = nmos.vgs(i5 / 2 / n1_count, l1, f1, tail, node2 - tail)
        tail = numpy.maximum(vcm - vgs1, 0.05)
        vsg3 = pmos.vgs(i5 / 2 / n3, l3, f3, 0.0, vdd - node2)
        node2 = vdd - vsg3
        i7 = nmos.current(l7, f7, 0.0, out, vgs8) * n7
        vsg6 = pmos.vgs(i7 / n6, l6, f6, 0.0, vdd - out)
        node1 = vdd - vsg6

    return small_signal(design, point, {
        "M1": (nmos, tail, node2 - tail, vgs1),
        "M2": (nmos, tail, node1 - tail, vgs1),
        "M3": (pmos, 0.0, vsg3, vsg3),
        "M4": (pmos, 0.0, vdd - node1, vsg3),
        "M5": (nmos, 0.0, tail, vgs8),
        "M6": (pmos, 0.0, vdd - out, vsg6),
        "M7": (nmos, 0.0, out, vgs8),
        "M8": (nmos, 0.0, vgs8, vgs8),
    })


def evaluate_on_paper(design, points, currents, grids, dvcm=0.0, block=None):
    """The equation model on the grids' operating point at every point and IBIAS current.

    The currents run together along a leading axis, so an array design costs one pass a point.
    """
    block = block or _this()
    ibias = numpy.array(currents, dtype=float).reshape((-1,) + (1,) * numpy.ndim(design.cc_w)) * 1e-6
    figures = {}
    for point in points:
        op = block.paper_point(design, point, ibias, grids.at(point), dvcm)
        values = block.model(design, op, point)
        for position, current in enumerate(currents):
            figures[(point["name"], current)] = {name: numpy.broadcast_to(value, ibias.shape[:1] + numpy.shape(
                design.cc_w))[position] for name, value in values.items()}
    return figures


def offset_sigma(design, op):
    """Input offset sigma of both matched pairs from the operating point (a pair is sqrt(2) of a device)."""
    pair = design.devices["M1"]
    load = design.devices["M3"]
    gm1, gm3 = op["M1"]["gm"], op["M3"]["gm"]
    id1 = op["M1"]["ids"]
    area1 = pair.area_gate_um2
    area3 = load.area_gate_um2
    variance = AVT["nmos"] ** 2 / area1 + (gm3 / gm1) ** 2 * AVT["pmos"] ** 2 / area3
    variance = variance + (id1 / gm1) ** 2 * (ABETA["nmos"] ** 2 / area1 + ABETA["pmos"] ** 2 / area3)
    return numpy.sqrt(2 * variance)


# sizing margins held on paper and by the optimiser
EXTRACTION_GAIN_DB = 1.0
EXTRACTION_PM_DEG = 3.0
OFFSET_MODEL_MAX_MV = 1.6
BBOX_FRACTION = 0.85

# model figure for each binding row, and the margin kept on it
PAPER = {
    "gain": ("gain_db", EXTRACTION_GAIN_DB),
    "gbw": ("gbw_mhz", 0.0),
    "pm": ("pm_deg", EXTRACTION_PM_DEG),
    "idd": ("idd_ua", 0.0),
}


def paper_limits(limits):
    """Bounds that the model must hold: the binding rows with the kept margins."""
    bounds = {}
    for row in limits.binding():
        if row.name in PAPER:
            figure, margin = PAPER[row.name]
            low = None if row.min is None else row.min + margin
            high = None if row.max is None else row.max - margin
            bounds[row.name] = (figure, low, high)
        elif row.name == "offset_sigma":
            bounds[row.name] = ("offset_mv", None, min(row.max, OFFSET_MODEL_MAX_MV))
        elif row.name == "area":
            bounds[row.name] = ("bbox_um2", None, row.max * BBOX_FRACTION)
        else:
            raise DesignError(f"binding row {row.name} has no model figure")
    return bounds


def judge(bounds, evaluations):
    """Worst point and margin of each bound over (label, figures) pairs; a missing figure fails."""
    verdicts = {}
    for row, (figure, low, high) in bounds.items():
        worst = None
        for label, figures in evaluations:
            value = figures.get(figure)
            if value is None or not math.isfinite(value):
                margin = -math.inf
            else:
                margin = math.inf
                if low is not None:
                    margin = min(margin, value - low)
                if high is not None:
                    margin = min(margin, high - value)
            if worst is None or margin < worst[2]:
                worst = (label, value, margin)
        if worst is None:
            verdicts[row] = (None, None, -math.inf, figure, low, high)
        else:
            verdicts[row] = (*worst, figure, low, high)
    return verdicts


# hand point: length, gm/ID and drain current of each device, chosen from the kit tables
HAND = {
    "M1": (3.0, 20.0, 5e-6),
    "M3": (1.0, 12.0, 5e-6),
    "M8": (3.0, 8.0, 10e-6),
    "M6": (0.5, 14.0, 60e-6),
}
HAND_SECOND_STAGE_UNITS = 6
HAND_M6_FINGER_UM = 5.0
HAND_GBW_MHZ = 13.0
RZ_WIDTH_UM = 0.5


def hand_mos(tables_dir):
    from .. import tables

    nmos = tables.load(tables_dir, "nmos")
    pmos = tables.load(tables_dir, "pmos")

    def width(name, table):
        length, gm_id, current = HAND[name]
        return current / tables.at_gm_id(table, length, gm_id)["id_per_um"], length

    devices = {}
    w1, l1 = width("M1", nmos)
    devices["M1"] = snapped_mos("M1", w1 / 2, l1, 1, 2)
    devices["M2"] = snapped_mos("M2", w1 / 2, l1, 1, 2)
    w3, l3 = width("M3", pmos)
    devices["M3"] = snapped_mos("M3", w3 / 2, l3, 1, 2)
    devices["M4"] = snapped_mos("M4", w3 / 2, l3, 1, 2)
    w8, l8 = width("M8", nmos)
    devices["M8"] = snapped_mos("M8", w8, l8)
    devices["M5"] = snapped_mos("M5", w8, l8)
    finger8 = devices["M8"].w
    devices["M7"] = Mos("M7", round(finger8 * HAND_SECOND_STAGE_UNITS, 6), devices["M8"].l, HAND_SECOND_STAGE_UNITS, 1)
    w6, l6 = width("M6", pmos)
    fingers = max(1, math.ceil(w6 / HAND_M6_FINGER_UM))
    devices["M6"] = snapped_mos("M6", w6, l6, fingers, 1)
    return devices



def evaluate_paper(design, points, work_dir, currents=None, workers=2, block=None):
    """The equation model at every point and IBIAS current, as (label, figures) pairs."""
    from concurrent.futures import ThreadPoolExecutor

    block = block or _this()
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    netlist_path = work_dir / f"{block.BLOCK}.spice"
    netlist_path.write_text(netlist(design, generator=f"klasize size {block.BLOCK}", block=block))
    if currents is None:
        currents = sorted({design.ibias_ua, *design.ibias_range_ua})
    jobs = [(point, current) for point in points for current in currents]

    def one(job):
        point, current = job
        label = f"{point['name']} {current:g}uA"
        folder = work_dir / "runs" / f"{point['name']}_{current:g}uA"
        op = operating_point(design, point, netlist_path, folder, ibias=current * 1e-6, block=block)
        figures = block.model(design, op, point)
        figures["bbox_um2"] = design.bbox_estimate_um2()
        return label, figures

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def size_hand(limits, tables_dir, work_dir, workers=2, block=None):
    """Hand point: devices from gm/ID, Cc from the GBW target, Rz at pole-zero cancellation."""
    block = block or _this()
    points = limits.points()
    devices = block.hand_mos(tables_dir)
    # placeholder Cc and Rz: the operating point does not depend on them
    design = block.Design(devices=devices, rz_w=RZ_WIDTH_UM, rz_l=10.0, cc_w=22.0, cc_l=22.0, method="hand")
    nominal = [design.ibias_ua]

    # the largest Cc that keeps the GBW target at the slowest point
    first = evaluate_paper(design, points, Path(work_dir) / "first", nominal, workers, block)
    largest = math.inf
    for (label, figures), point in zip(first, points):
        gm1 = figures["gbw_mhz"] * 1e6 * 2 * math.pi * design.cc(point)
        scale = design.cc(point) / design.cc_typ
        largest = min(largest, gm1 / (2 * math.pi * HAND_GBW_MHZ * 1e6) / scale)
    side = kit.snap(math.sqrt(largest / (kit.CMIM_DENSITY * 1e-12)), 0.1)
    design.cc_w = design.cc_l = side

    # Rz at the largest cancellation value over the points, as a typical resistance
    second = evaluate_paper(design, points, Path(work_dir) / "second", nominal, workers, block)
    target = 0.0
    for (label, figures), point in zip(second, points):
        sheet = kit.RPPD_SHEET[point.get("res", "typ")] / kit.RPPD_SHEET["typ"]
        target = max(target, figures["rz_cancel_ohm"] / sheet)
    design.rz_l = kit.snap(target / kit.RPPD_SHEET["typ"] * design.rz_w, 0.1)
    return design.check()


def open_loop_deck(block=None):
    """Second simulation of the loop gain: the follower's loop broken at DC by a large L and C."""
    cell = (block or _this()).BLOCK
    return "\n".join([
        f"{cell} open-loop response, loop closed at DC through 1 GH and driven through 1 F (generated by klasize)",
        ".param ibias=10u",
        *_supply("", None),
        "Vcm inp 0 dc {vdd/2}",
        f"xdut inp inn out ibias vdd vss {cell}",
        "Cl out 0 2p",
        "Lbreak out inn 1g",
        "Cdrive inn drive 1",
        "Vdrive drive 0 dc 0 ac 1",
        ".control",
        "ac dec 40 10 1g",
        "let loopgain = -v(out)/v(inn)",
        "let loopdb = db(loopgain)",
        "let loopph = cph(loopgain)*180/pi",
        "meas ac gain_db find loopdb at=10",
        "meas ac unity_hz when loopdb=0",
        "meas ac unity_ph find loopph when loopdb=0",
        "let gbw_mhz = unity_hz/1e6",
        "let pm_deg = 180 + unity_ph",
        "print gbw_mhz pm_deg",
        ".endc",
        ".end",
        "",
    ])


# sizing: search space, designs from search values and the offset probes of a simulated candidate

SPACE = {
    "w1": (1.0, 16.0, 0.01),
    "l1": (0.5, 4.0, 0.05),
    "w3": (0.5, 8.0, 0.01),
    "l3": (0.3, 2.0, 0.05),
    "w8": (0.5, 8.0, 0.01),
    "l8": (0.5, 4.0, 0.05),
    "n7": (3, 10, None),
    "w6": (0.5, 8.0, 0.01),
    "n6": (2, 16, None),
    "l6": (0.13, 1.0, 0.01),
    "cc": (12.0, 32.0, 0.1),
    "rz": (2.0, 30.0, 0.1),
}


def second_stage(value, mos):
    """M5, M7, M8, M6 and the search values of Rz and Cc, shared by both op-amps."""
    devices = {
        "M5": mos("M5", value["w8"], value["l8"], 1, 1),
        "M8": mos("M8", value["w8"], value["l8"], 1, 1),
        "M7": mos("M7", value["w8"] * value["n7"], value["l8"], value["n7"], 1),
        "M6": mos("M6", value["w6"] * value["n6"], value["l6"], value["n6"], 1),
    }
    return devices, value["rz"], value["cc"]


def second_stage_params(design):
    devices = design.devices
    if devices["M8"].ng != 1:
        raise DesignError("the start point's M8 is not one finger")
    if abs(devices["M7"].finger - devices["M8"].w) > 1e-6 or devices["M7"].l != devices["M8"].l:
        raise DesignError("the start point's M7 is not fingers of M8")
    if abs(design.cc_w - design.cc_l) > 1e-6:
        raise DesignError("the start point's Cc is not square")
    return {
        "w8": devices["M8"].w, "l8": devices["M8"].l, "n7": devices["M7"].ng,
        "w6": round(devices["M6"].finger, 6), "n6": devices["M6"].ng, "l6": devices["M6"].l,
        "cc": design.cc_w, "rz": design.rz_l,
    }


def first_stage(value, mos):
    return {
        "M1": mos("M1", value["w1"], value["l1"], 1, 2),
        "M2": mos("M2", value["w1"], value["l1"], 1, 2),
        "M3": mos("M3", value["w3"], value["l3"], 1, 2),
        "M4": mos("M4", value["w3"], value["l3"], 1, 2),
    }


def first_stage_params(design):
    devices = design.devices
    if devices["M1"].units != 2 or devices["M3"].units != 2:
        raise DesignError("the start point does not have the optimiser's structure")
    return {"w1": devices["M1"].w, "l1": devices["M1"].l, "w3": devices["M3"].w, "l3": devices["M3"].l}


def snapped_for(block):
    """A device maker on the PCell grid for the block's topology."""
    def mos(name, w, l, ng, units):
        return snapped_mos(name, w, l, int(ng), units, block.TOPOLOGY[name][0])
    return mos


def design_from(params, ibias_range_ua=(9.0, 12.0), block=None):
    """A design on the PCell grid from one set of search parameters."""
    block = block or _this()
    value = {name: round(float(params[name]), 6) for name in block.SPACE}
    mos = snapped_for(block)
    devices = block.first_stage(value, mos)
    second, rz, cc = second_stage(value, mos)
    devices.update(second)
    design = block.Design(devices=devices, rz_w=RZ_WIDTH_UM, rz_l=kit.snap(rz), cc_w=kit.snap(cc), cc_l=kit.snap(cc),
                          ibias_range_ua=list(ibias_range_ua), method="optimiser")
    return design.check()


def params_of(design, block=None):
    """Search parameters of a design of the same structure (the hand point)."""
    block = block or _this()
    params = {**block.first_stage_params(design), **second_stage_params(design)}
    for name, value in params.items():
        low, high, step = block.SPACE[name]
        if not low <= value <= high:
            raise DesignError(f"start point {name} = {value} lies outside {low} to {high}")
        if step is not None and abs(round((value - low) / step) * step + low - value) > 1e-6:
            raise DesignError(f"start point {name} = {value} is off the {step} step")
    return params


def stacked(values, ibias_range_ua=(9.0, 12.0), block=None):
    """A design whose sizes are arrays, one entry a row of search values, for the model on paper."""
    block = block or _this()
    value = {name: values[:, index] for index, name in enumerate(block.SPACE)}
    ones = numpy.ones(len(values))

    def mos(name, w, l, ng, units):
        return Mos(name, w, l, ng * ones, units * ones, block.TOPOLOGY[name][0])

    devices = block.first_stage(value, mos)
    second, rz, cc = second_stage(value, mos)
    devices.update(second)
    return block.Design(devices=devices, rz_w=RZ_WIDTH_UM * ones, rz_l=rz, cc_w=cc, cc_l=cc,
                        ibias_range_ua=list(ibias_range_ua), method="paper")


# devices whose operating point the offset model reads in a simulated candidate
OFFSET_PROBES = [("gm", "M1"), ("gm", "M3"), ("ids", "M1")]


def probe_names(block=None):
    block = block or _this()
    names = [f"{quantity}_{name.lower()}" for quantity, name in block.OFFSET_PROBES]
    return names + [f"headroom_{name.lower()}" for name in getattr(block, "HEADROOM_DEVICES", [])]


def _instance(design, name, tag):
    device = design.devices[name]
    return f"@n.{_node('xdut', tag)}.{device.instances()[0].lower()}.n{MODELS[device.kind]}"


def dc_probes(design, block=None):
    """Operating-point lines that the offset model and the headroom check need, printed under each copy's tag."""
    block = block or _this()
    # the dc bench's follower ties INN and OUT, and a net inside the cell is reached through xdut
    outside = {"INP": "inp", "INN": "out", "OUT": "out", "IBIAS": "ibias", "VDD": "vdd", "VSS": "vss"}

    def voltage(net, tag):
        return f"v({_node(outside[net], tag)})" if net in outside else f"v({_node('xdut', tag)}.{net})"

    def lines(tag):
        out = []
        for quantity, name in block.OFFSET_PROBES:
            device = design.devices[name]
            terms = " + ".join(
                f"abs(@n.{_node('xdut', tag)}.{instance.lower()}.n{MODELS[device.kind]}[{quantity}])"
                for instance in device.instances())
            figure = _figure(f"{quantity}_{name.lower()}", tag)
            out += [f"let {figure} = {terms}", f"print {figure}"]
        for name in getattr(block, "HEADROOM_DEVICES", []):
            kind, drain, _gate, source, _bulk = block.TOPOLOGY[name]
            vds = f"({voltage(drain, tag)} - {voltage(source, tag)})"
            if kind == "pmos":
                vds = f"(-{vds})"
            probe = _instance(design, name, tag)
            figure = _figure(f"headroom_{name.lower()}", tag)
            out += [f"let {figure} = {vds} - 2*abs({probe}[ids])/abs({probe}[gm])", f"print {figure}"]
        return out
    return lines


def offset_from(design, figures, block=None):
    block = block or _this()
    op = {}
    for quantity, name in block.OFFSET_PROBES:
        op.setdefault(name, {})[quantity] = figures[f"{quantity}_{name.lower()}"]
    return block.offset_sigma(design, op) * 1e3


def derived(design, figures, block=None):
    """Figures of a simulated candidate that come from its probes: the offset model and the least headroom."""
    block = block or _this()
    result = {"offset_mv": offset_from(design, figures, block)}
    devices = getattr(block, "HEADROOM_DEVICES", [])
    if devices:
        result["headroom_mv"] = 1000 * min(figures[f"headroom_{name.lower()}"] for name in devices)
    return result
