import math
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy

from .. import kit
from . import opamp
from .opamp import DesignError, Fixture, drain_c

BLOCK = "opamp_fc"
TITLE = "folded-cascode op-amp with a Miller output stage"
PORTS = opamp.PORTS
CLOAD = opamp.CLOAD

# drain, gate, source, bulk of each device
TOPOLOGY = {
    "M1": ("nmos", "f1", "INN", "tail", "VSS"),
    "M2": ("nmos", "f2", "INP", "tail", "VSS"),
    "M5": ("nmos", "tail", "IBIAS", "VSS", "VSS"),
    "M9": ("pmos", "f1", "pb", "VDD", "VDD"),
    "M10": ("pmos", "f2", "pb", "VDD", "VDD"),
    "M11": ("pmos", "d11", "pc", "f1", "VDD"),
    "M12": ("pmos", "n1", "pc", "f2", "VDD"),
    "M13": ("nmos", "d11", "nc", "x1", "VSS"),
    "M14": ("nmos", "n1", "nc", "x2", "VSS"),
    "M15": ("nmos", "x1", "d11", "VSS", "VSS"),
    "M16": ("nmos", "x2", "d11", "VSS", "VSS"),
    "M17": ("nmos", "pb", "IBIAS", "VSS", "VSS"),
    "M18": ("pmos", "pb", "pb", "VDD", "VDD"),
    "M19": ("nmos", "pc", "IBIAS", "VSS", "VSS"),
    "M20": ("pmos", "pc", "pc", "VDD", "VDD"),
    "M21": ("nmos", "nc", "nc", "VSS", "VSS"),
    "M22": ("pmos", "nc", "pb", "VDD", "VDD"),
    "M6": ("pmos", "OUT", "n1", "VDD", "VDD"),
    "M7": ("nmos", "OUT", "IBIAS", "VSS", "VSS"),
    "M8": ("nmos", "IBIAS", "IBIAS", "VSS", "VSS"),
}
MODELS = opamp.MODELS
# matched rows end in a shorted dummy of one unit of these devices at each side
DUMMIES = ["M1", "M9", "M11", "M13", "M15"]
PAIRS = [("M1", "M2"), ("M9", "M10"), ("M15", "M16")]

# units of one (w9, l9) device: the pb diode, each folding source and the nc branch's source
PB_UNITS = 2
FOLD_UNITS = 3
NC_UNITS = 1

BIAS_PASSES = 2

# every device keeps VDS at least 2 ID/gm plus this margin, in the model and in the dc bench; a violation
# of the headroom counts in units of 100 mV. The margin is negative because no candidate of 176 in either
# study, and no point of the model, kept the diode-side NMOS cascode M13 at 2 ID/gm at ff_hot, 7.5 uA and
# 150 mV above VDD/2 while M15 beneath it stayed there too (doc/opamp_fc.rst)
HEADROOM_MARGIN_V = -0.025
MODEL_SCALES = {"headroom": 100.0}


# floorplan of layout/opamp_fc.py on top of the op-amp's, in um
# These copy the layout script's spacings, so tests/cases/opamp_fc_boxes.toml must be remade with
# tests/cases/make_opamp_boxes.py --block opamp_fc whenever the script or the PCells change.
GATE_BAR_TOP_UM = 0.44
CHANNEL_UM = 0.4
ROW_FOOT_UM = 0.55
HEAD_CLEAR_UM = 0.74
PMOS_ROW_GAP_UM = 1.3
N1_OVER_M6_UM = 0.31
RZ_UNDER_TOP_UM = 1.44
RZ_CLEAR_UM = 1.2


class FcDesign(opamp.Design):
    topology = TOPOLOGY
    dummies = DUMMIES

    def bbox_estimate_um2(self):
        """Bounding box of layout/opamp_fc.py: two nmos rows in one ptap ring, the pmos rows in their well above,
        Rz and Cc to the right, the guard ring round all."""
        gap = opamp.ROW_GAP_UM

        def length(name):
            device = self.devices[name]
            return device.ng * device.l + 2 * kit.DIFF_END_UM + (device.ng - 1) * kit.DIFF_INNER_UM

        def tallest(*names):
            return numpy.maximum.reduce([self.devices[name].finger for name in names])

        def row(*parts):
            count = sum(number for _name, number in parts)
            return sum(length(name) * number for name, number in parts) + (count - 1) * gap

        def units(name):
            return self.devices[name].units

        # rows from x = 0, matched devices with a dummy at each end
        bias = row(("M5", 1), ("M8", 1), ("M17", 1), ("M19", 1), ("M7", 1))
        upper = row(("M1", units("M1") + 2), ("M2", units("M2")), ("M15", units("M15") + 2), ("M16", units("M16")),
                    ("M13", 3), ("M14", 1), ("M21", 1))
        top = row(("M9", units("M9") + 2), ("M10", units("M10")), ("M18", units("M18")),
                  ("M22", 1), ("M20", 1), ("M11", 3), ("M12", 1))
        nmos_edge = opamp.NMOS_CLEAR_UM + opamp.PTAP_UM
        well_edge = opamp.PMOS_CLEAR_UM + opamp.NTAP_UM + opamp.WELL_OVER_TAP_UM

        # Rz and Cc to the right of both wells
        plate_margin = 2 * kit.CMIM_ENCLOSURE_UM
        rz_left = numpy.maximum(numpy.maximum(bias, upper) + nmos_edge, top + well_edge) + RZ_CLEAR_UM
        rz_x = rz_left + opamp.RPPD_SIDE_UM + self.rz_w / 2
        width = rz_x + opamp.RZ_TO_PLATE_UM + self.cc_w + plate_margin + max(nmos_edge, well_edge)

        # heights from the bias row's Activ bottom
        upper_level = (tallest("M5", "M8", "M17", "M19", "M7") + GATE_BAR_TOP_UM + CHANNEL_UM
                       + numpy.maximum(tallest("M1", "M2", "M15", "M16") + ROW_FOOT_UM, tallest("M13", "M14", "M21")))
        nmos_bottom = -nmos_edge
        nmos_top = upper_level + HEAD_CLEAR_UM + opamp.PTAP_UM
        pmos_bottom = nmos_top + opamp.WELL_TO_PTAP_UM + well_edge
        m6 = self.devices["M6"].finger
        pmos_top = pmos_bottom + numpy.maximum(
            tallest("M11", "M12"), m6 + PMOS_ROW_GAP_UM + tallest("M9", "M10", "M18", "M22", "M20"))
        well_top = pmos_top + well_edge

        # Rz's top end at the n1 level, raised to keep its body above the ring, a lane under the f2 track at most
        rz_reach = self.rz_l + opamp.RPPD_CONTACT_UM + opamp.RPPD_END_UM
        rz_y = numpy.maximum(pmos_bottom + m6 + N1_OVER_M6_UM,
                             numpy.minimum(nmos_bottom + rz_reach, pmos_top - RZ_UNDER_TOP_UM))
        nz_bottom = rz_y - self.rz_l - 2 * opamp.RPPD_CONTACT_UM - opamp.NZ_PAD_HALF_UM
        plate_bottom = numpy.minimum(nmos_bottom, rz_y - rz_reach)
        height = (numpy.maximum(well_top, plate_bottom + self.cc_l + plate_margin)
                  - numpy.minimum(nmos_bottom, nz_bottom))

        ring = 2 * (opamp.GUARD_CLEAR_UM + opamp.PTAP_UM + opamp.PTAP_PSD_OVER_UM)
        area = (width + ring) * (height + ring)
        return float(area) if numpy.ndim(area) == 0 else area


Design = FcDesign


def _this():
    import sys

    return sys.modules[__name__]


load = partial(opamp.load, block=_this())
dump = partial(opamp.dump, block=_this())
netlist = partial(opamp.netlist, block=_this())
simulate = partial(opamp.simulate, block=_this())
operating_point = partial(opamp.operating_point, block=_this())
op_deck = partial(opamp.op_deck, block=_this())
open_loop_deck = partial(opamp.open_loop_deck, block=_this())
evaluate_paper = partial(opamp.evaluate_paper, block=_this())
evaluate_on_paper = partial(opamp.evaluate_on_paper, block=_this())
design_from = partial(opamp.design_from, block=_this())
params_of = partial(opamp.params_of, block=_this())
stacked = partial(opamp.stacked, block=_this())
header = opamp.header
judge = opamp.judge

BENCHES = opamp.benches(Fixture(cell=BLOCK))


# equation model

def fold_output_resistance(op):
    """Output resistance of the first stage at n1: the PMOS cascode over the folding source and the pair's
    drain, against the NMOS cascode over its mirror device."""
    up = op["M12"]["gm"] / op["M12"]["gds"] / (op["M10"]["gds"] + op["M2"]["gds"])
    down = op["M14"]["gm"] / op["M14"]["gds"] / op["M16"]["gds"]
    return 1 / (1 / up + 1 / down)


def model(design, op, corner, temperature=None):
    """The folded cascode's hand equations on one operating point, or on arrays of them elementwise."""
    gm1 = op["M1"]["gm"]
    a1 = gm1 * fold_output_resistance(op)
    c1 = op["M6"]["cgg"] + drain_c(op, "M12") + drain_c(op, "M14")
    # folding node: drains of the pair and the folding source, and the cascode's source, driven by the
    # cascode's gm and gmb
    c_fold = drain_c(op, "M2") + drain_c(op, "M10") + source_c(op, "M12")
    p_fold = (op["M12"]["gm"] + body_gm(op, "M12")) / (2 * numpy.pi * c_fold)
    # mirror: the diode side's cascode node d11 drives both bottom gates
    c_mirror = op["M15"]["cgg"] + op["M16"]["cgg"] + drain_c(op, "M11") + drain_c(op, "M13")
    p_mirror = op["M15"]["gm"] / (2 * numpy.pi * c_mirror)
    figures = opamp.closed_loop(design, op, corner, gm1, a1, c1, poles=[p_fold, p_mirror], zeros=[2 * p_mirror])

    cc = design.cc(corner)
    i5, i7, i9 = op["M5"]["ids"], op["M7"]["ids"], op["M9"]["ids"]
    slew = numpy.minimum(numpy.minimum(i5, i9) / cc, i7 / (CLOAD + cc)) / 1e6

    # the pair, the folding sources and the mirror's bottom devices, each referred by its gm to the input
    noise_density = 0.0
    for name in ("M1", "M2", "M9", "M10", "M15", "M16"):
        noise_density = noise_density + op[name]["sid"] + op[name]["sfl"] / 1e6
    vn = numpy.sqrt(noise_density) / gm1

    supply = sum(op[name]["ids"] for name in ("M9", "M10", "M7", "M8", "M17", "M19", "M22"))
    # the loop's second pole is the folding node's where it lies below the Miller split
    figures["p2_miller_mhz"] = figures["p2_mhz"]
    figures["p2_mhz"] = numpy.minimum(figures["p2_mhz"], p_fold / 1e6)
    figures.update({
        "p_fold_mhz": p_fold / 1e6,
        "p_mirror_mhz": p_mirror / 1e6,
        "idd_ua": supply * 1e6,
        "slew_vus": slew,
        "vn_nv": vn * 1e9,
        "offset_mv": offset_sigma(design, op) * 1e3,
        "headroom_mv": headroom(op) * 1e3,
    })
    return opamp.finished(figures, a1)


# the device grids hold neither gmb nor the source's capacitances, so on paper these shares stand in,
# read from the hand point's cascode at tt (gmb 0.17 gm, source side 0.87 cgg)
GMB_SHARE = 0.17
SOURCE_SHARE = 0.87


def body_gm(op, name):
    return op[name]["gmb"] if "gmb" in op[name] else GMB_SHARE * op[name]["gm"]


def source_c(op, name):
    if "css" in op[name]:
        return op[name]["css"] + op[name]["cgsol"] + op[name]["cjs"]
    return SOURCE_SHARE * op[name]["cgg"]


def vdsat(op, name):
    return 2 * op[name]["ids"] / op[name]["gm"]


# devices whose VDS follows from the bias, not fixed by a diode connection. The tail M5 is left out: at
# the low end of the window at ss_hot its drain sits near VSS on every design that the model reached,
# as in the Miller op-amp, and the loop and dc benches judge what that costs.
HEADROOM_DEVICES = ["M1", "M2", "M9", "M10", "M11", "M12", "M13", "M14", "M15", "M16", "M17", "M19", "M22",
                    "M6", "M7"]


def headroom(op):
    """Least VDS - 2 ID/gm over the devices that must be saturated, in V."""
    least = None
    for name in HEADROOM_DEVICES:
        margin = op[name]["vds"] - vdsat(op, name)
        least = margin if least is None else numpy.minimum(least, margin)
    return least


def offset_sigma(design, op):
    """Input offset sigma of the pair, the folding sources and the mirror's bottom devices."""
    gm1, id1 = op["M1"]["gm"], op["M1"]["ids"]
    pair, source, bottom = design.devices["M1"], design.devices["M9"], design.devices["M15"]
    variance = opamp.AVT["nmos"] ** 2 / pair.area_gate_um2 + (id1 / gm1) ** 2 * opamp.ABETA["nmos"] ** 2 / pair.area_gate_um2
    for device, kind, name in ((source, "pmos", "M9"), (bottom, "nmos", "M15")):
        gm, current = op[name]["gm"], op[name]["ids"]
        variance = variance + (gm / gm1) ** 2 * opamp.AVT[kind] ** 2 / device.area_gate_um2
        variance = variance + (current / gm1) ** 2 * opamp.ABETA[kind] ** 2 / device.area_gate_um2
    return numpy.sqrt(2 * variance)


# operating point on paper

def paper_point(design, point, ibias, grids, dvcm=0.0):
    """Every device's small-signal values and VDS from the grids, by fixed-point passes through the bias
    network, the folded branches and the output stage."""
    nmos, pmos = grids["nmos"], grids["pmos"]
    vdd = point["vdd"]
    vcm = vdd / 2 + dvcm
    vgs8 = opamp.bias_diode(design, ibias, nmos)

    geometry = {name: opamp.per_finger(design, name) for name in TOPOLOGY}

    def current(name, grid, vds, vgs, vsb=0.0):
        length, finger, count = geometry[name]
        return grid.current(length, finger, vsb, vds, vgs) * count

    def vgs_of(name, grid, ids, vds, vsb=0.0):
        length, finger, count = geometry[name]
        return grid.vgs(ids / count, length, finger, vsb, vds)

    # bias network: the diodes' VDS is their VGS, so two passes settle it
    vsg18, vsg20, vgs21 = 0.5, 0.6, 0.6
    for _ in range(BIAS_PASSES):
        vsg18 = vgs_of("M18", pmos, current("M17", nmos, vdd - vsg18, vgs8), vsg18)
        vsg20 = vgs_of("M20", pmos, current("M19", nmos, vdd - vsg20, vgs8), vsg20)
        vgs21 = vgs_of("M21", nmos, current("M22", pmos, vdd - vgs21, vsg18), vgs21)

    # folded branches and the output stage
    out = vcm
    tail, fold, d11, x1 = vcm - 0.5, vdd - 0.2, 0.45, 0.2
    for _ in range(opamp.PAPER_PASSES):
        i5 = current("M5", nmos, tail, vgs8)
        i9 = current("M9", pmos, vdd - fold, vsg18)
        cascode = numpy.maximum(i9 - i5 / 2, 1e-9)
        vsg11 = vgs_of("M11", pmos, cascode, fold - d11, vdd - fold)
        fold = numpy.minimum(vdd - vsg20 + vsg11, vdd - 0.02)
        d11 = vgs_of("M15", nmos, cascode, x1)
        vgs13 = vgs_of("M13", nmos, cascode, d11 - x1, x1)
        x1 = numpy.maximum(vgs21 - vgs13, 0.02)
        vgs1 = vgs_of("M1", nmos, i5 / 2, fold - tail, tail)
        tail = numpy.maximum(vcm - vgs1, 0.02)
    vgs15 = d11
    vsg6 = vgs_of("M6", pmos, current("M7", nmos, out, vgs8), vdd - out)
    node1 = vdd - vsg6

    pb, pc, nc = vdd - vsg18, vdd - vsg20, vgs21
    return opamp.small_signal(design, point, {
        "M1": (nmos, tail, fold - tail, vgs1),
        "M2": (nmos, tail, fold - tail, vgs1),
        "M5": (nmos, 0.0, tail, vgs8),
        "M9": (pmos, 0.0, vdd - fold, vsg18),
        "M10": (pmos, 0.0, vdd - fold, vsg18),
        "M11": (pmos, vdd - fold, fold - d11, vsg11),
        "M12": (pmos, vdd - fold, fold - node1, vsg11),
        "M13": (nmos, x1, d11 - x1, vgs13),
        "M14": (nmos, x1, node1 - x1, vgs13),
        "M15": (nmos, 0.0, x1, vgs15),
        "M16": (nmos, 0.0, x1, vgs15),
        "M17": (nmos, 0.0, pb, vgs8),
        "M18": (pmos, 0.0, vsg18, vsg18),
        "M19": (nmos, 0.0, pc, vgs8),
        "M20": (pmos, 0.0, vsg20, vsg20),
        "M21": (nmos, 0.0, nc, nc),
        "M22": (pmos, 0.0, vdd - nc, vsg18),
        "M6": (pmos, 0.0, vdd - out, vsg6),
        "M7": (nmos, 0.0, out, vgs8),
        "M8": (nmos, 0.0, vgs8, vgs8),
    })


# sizing margins: the op-amp's, and gain_high held as a constraint with the same margin kept for extraction

def paper_limits(limits):
    """Bounds that the model must hold: the op-amp's bounds, gain_high, and the headroom of every device."""
    bounds = opamp.paper_limits(limits)
    row = limits.row("gain_high")
    bounds["gain_high"] = ("gain_db", row.min + opamp.EXTRACTION_GAIN_DB, None)
    bounds["headroom"] = ("headroom_mv", 1000 * HEADROOM_MARGIN_V, None)
    return bounds


# sizing

# layout/opamp_fc.py needs a finger of 1.54 um on M9 for the three drain tracks under the well top, and of
# 1.08 um on M15 for the x2 track over the d11 stub, so the search starts there
SPACE = {
    "w1": (1.0, 16.0, 0.01),
    "l1": (0.5, 4.0, 0.05),
    "w9": (1.54, 12.0, 0.01),
    "l9": (0.3, 3.0, 0.05),
    "w11": (0.5, 24.0, 0.01),
    "l11": (0.13, 1.5, 0.01),
    "w13": (0.5, 16.0, 0.01),
    "l13": (0.13, 1.5, 0.01),
    "w15": (1.08, 12.0, 0.01),
    "l15": (0.3, 3.0, 0.05),
    "w20": (0.3, 4.0, 0.01),
    "l20": (0.3, 4.0, 0.05),
    "w21": (0.3, 4.0, 0.01),
    "l21": (0.3, 4.0, 0.05),
    **{name: opamp.SPACE[name] for name in ("w8", "l8", "n7", "w6", "n6", "l6", "cc", "rz")},
}


def first_stage(value, mos):
    devices = {
        "M1": mos("M1", value["w1"], value["l1"], 1, 2),
        "M2": mos("M2", value["w1"], value["l1"], 1, 2),
        "M9": mos("M9", value["w9"], value["l9"], 1, FOLD_UNITS),
        "M10": mos("M10", value["w9"], value["l9"], 1, FOLD_UNITS),
        "M18": mos("M18", value["w9"], value["l9"], 1, PB_UNITS),
        "M22": mos("M22", value["w9"], value["l9"], 1, NC_UNITS),
        "M11": mos("M11", value["w11"], value["l11"], 1, 1),
        "M12": mos("M12", value["w11"], value["l11"], 1, 1),
        "M13": mos("M13", value["w13"], value["l13"], 1, 1),
        "M14": mos("M14", value["w13"], value["l13"], 1, 1),
        "M15": mos("M15", value["w15"], value["l15"], 1, 2),
        "M16": mos("M16", value["w15"], value["l15"], 1, 2),
        "M17": mos("M17", value["w8"], value["l8"], 1, 1),
        "M19": mos("M19", value["w8"], value["l8"], 1, 1),
        "M20": mos("M20", value["w20"], value["l20"], 1, 1),
        "M21": mos("M21", value["w21"], value["l21"], 1, 1),
    }
    return devices


def first_stage_params(design):
    devices = design.devices
    expected = {"M1": 2, "M9": FOLD_UNITS, "M18": PB_UNITS, "M22": NC_UNITS, "M15": 2}
    for name, units in expected.items():
        if devices[name].units != units:
            raise DesignError(f"the start point's {name} has {devices[name].units} units, not {units}")
    for name, like in (("M10", "M9"), ("M18", "M9"), ("M22", "M9"), ("M2", "M1"), ("M12", "M11"), ("M14", "M13"),
                       ("M16", "M15"), ("M17", "M8"), ("M19", "M8")):
        if (devices[name].w, devices[name].l) != (devices[like].w, devices[like].l):
            raise DesignError(f"the start point's {name} is not drawn as {like}")
    return {
        "w1": devices["M1"].w, "l1": devices["M1"].l, "w9": devices["M9"].w, "l9": devices["M9"].l,
        "w11": devices["M11"].w, "l11": devices["M11"].l, "w13": devices["M13"].w, "l13": devices["M13"].l,
        "w15": devices["M15"].w, "l15": devices["M15"].l, "w20": devices["M20"].w, "l20": devices["M20"].l,
        "w21": devices["M21"].w, "l21": devices["M21"].l,
    }


# devices whose operating point the offset model reads in a simulated candidate
OFFSET_PROBES = [("gm", "M1"), ("ids", "M1"), ("gm", "M9"), ("ids", "M9"), ("gm", "M15"), ("ids", "M15")]


# hand point: length, gm/ID and drain current of one unit, chosen from the kit tables
HAND = {
    "M1": ("nmos", 1.0, 22.0, 2.5e-6),
    "M9": ("pmos", 2.0, 12.0, 5e-6),
    "M11": ("pmos", 0.5, 18.0, 10e-6),
    "M13": ("nmos", 0.5, 16.0, 10e-6),
    "M15": ("nmos", 2.0, 10.0, 5e-6),
    "M8": ("nmos", 3.0, 8.0, 10e-6),
    "M20": ("pmos", 2.0, 5.0, 10e-6),
    "M21": ("nmos", 2.0, 5.0, 5e-6),
    "M6": ("pmos", 0.5, 10.0, 40e-6),
}
HAND_SECOND_STAGE_UNITS = 4


def hand_mos(tables_dir):
    from .. import tables

    grids = {kind: tables.load(tables_dir, kind) for kind in ("nmos", "pmos")}
    value = {}
    for name, (kind, length, gm_id, current) in HAND.items():
        width = current / tables.at_gm_id(grids[kind], length, gm_id)["id_per_um"]
        value[f"w{name[1:]}"] = width
        value[f"l{name[1:]}"] = length
    value["n7"] = HAND_SECOND_STAGE_UNITS
    value["n6"] = max(1, math.ceil(value["w6"] / opamp.HAND_M6_FINGER_UM))
    value["w6"] = value["w6"] / value["n6"]
    mos = opamp.snapped_for(_this())
    devices = first_stage(value, mos)
    second, _rz, _cc = opamp.second_stage({**value, "rz": 10.0, "cc": 22.0}, mos)
    devices.update(second)
    return devices


size_hand = partial(opamp.size_hand, block=_this())
