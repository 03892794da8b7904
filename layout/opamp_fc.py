import os
import sys
from functools import partial
from itertools import combinations, permutations

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common  # noqa: E402
from common import (HEAD_CLEAR, HEAD_MIDDLE, NMOS_CLEAR, PADS, PMOS_CLEAR, PTAP, ROW_GAP, WIRE,  # noqa: E402
                    Block, box, load_devices, pad, path, pmos_level, snap, span, um)

# pitch of the metal3 lanes and metal4 jogs, a via pad and its space
LANE_PITCH = 0.62
TRACK_PITCH = 0.6

# room under the pair and the mirror for the tail bus, the d11 bar and their via pads
ROW_FOOT = 0.55
CHANNEL = 0.4

# room for the pb bar, the M6 gate and their vias between the folding sources and M6
PMOS_ROW_GAP = 1.3

# depths of the drain tracks below the top of a row, the last one for a lone via pad
TRACK_DEPTHS = (0.3, 0.82, 1.38)

RZ_CLEAR = 1.2

design_path = path(globals().get("design"), "designs/opamp_fc.toml")
out_path = path(globals().get("out"), "build/gds/opamp_fc.gds")
devices = load_devices(design_path)

block = Block("opamp_fc")
mos = partial(common.mos, block, devices)


def units(name):
    count = int(devices[name].get("units", 1))
    if count < 1:
        raise ValueError(f"{name}: units must be at least 1")
    return count


def single(*names):
    for name in names:
        if units(name) != 1:
            raise ValueError(f"{name}: the layout draws it as one unit, the design has {units(name)}")


def interleave(first, second):
    """Units of a matched pair in AB and BA pairs, a common centroid for an even count."""
    if units(first) != units(second):
        raise ValueError(f"{first} and {second} differ in units")
    order = []
    for index in range(units(first)):
        order += [first, second] if index % 2 == 0 else [second, first]
    return order


def flanked(first, second):
    """A matched pair of single devices between two dummies of the first one's geometry."""
    single(first, second)
    if any(devices[first][key] != devices[second][key] for key in ("kind", "w", "l", "ng")):
        raise ValueError(f"{first} and {second} differ in size, so one dummy cannot end both sides of the pair")
    return [first, first, second, first]


def of(placed, order, name):
    return [device for device, each in zip(placed, order) if each == name]


def strips(devices_of, kind):
    return [strip for device in devices_of for strip in getattr(device, kind)]


def reach(strip, y):
    """Metal1 on a strip down or up to a landing at y, for strips whose other end is free."""
    half = 0.16
    if y - half < strip.bottom:
        block.rect("metal1", strip.left, y - half, strip.right, strip.bottom)
    if y + half > strip.top:
        block.rect("metal1", strip.left, strip.top, strip.right, y + half)
    return box(strip.left, min(strip.bottom, y - half), strip.right, max(strip.top, y + half))


def inside(strip, y, name):
    if not strip.bottom + 0.16 <= y <= strip.top - 0.16:
        raise ValueError(f"{name}: a track at {y:.2f} um misses the strip "
                         f"from {strip.bottom:.2f} to {strip.top:.2f} um")


# lanes and jogs, checked against each other before the file is written

lanes = []
jogs = []


def lane(net, x, y1, y2):
    low, high = min(y1, y2), max(y1, y2)
    lanes.append((net, snap(x), low, high))
    return block.vwire("metal3", x, low, high)


def jog(net, y, x1, x2):
    """A metal4 jog between two lanes of a net, or a metal3 one where their vias would overlap."""
    if abs(x1 - x2) < LANE_PITCH:
        return block.hwire("metal3", x1, x2, y)
    jogs.append((net, snap(y), min(x1, x2), max(x1, x2)))
    block.via("metal3", x1, y)
    block.via("metal3", x2, y)
    return block.hwire("metal4", x1, x2, y)


def land_strip(strip, y):
    """Via1 and via2 on a source or drain strip, for a lane that ends or passes there."""
    block.strip_via(strip, y)
    block.via("metal2", strip.center().x, y, upper_pad=False)


def land_bar(x, y):
    """Via1 and via2 on a metal1 bar at least a wire wide."""
    block.via("metal1", x, y, lower_pad=False, upper_pad=False)
    block.via("metal2", x, y, upper_pad=False)


def drain_track(drains, y):
    """Metal2 over the drains of a multi-finger device, a square pad where it has only one."""
    track = block.track(drains, y)
    if len(drains) == 1:
        track = block.fill("metal2", pad("metal2", drains[0].center().x, y))
    return track


def land_track(x, y):
    block.via("metal2", x, y, lower_pad=False, upper_pad=False)


def collision(lane_list):
    for (net, x, low, high), (other, other_x, other_low, other_high) in combinations(lane_list, 2):
        if net != other and abs(x - other_x) < LANE_PITCH - 1e-6 and low < other_high + LANE_PITCH - 1e-6 \
                and other_low < high + LANE_PITCH - 1e-6:
            return f"the {net} lane at x {x:.2f} um and the {other} lane at x {other_x:.2f} um collide"
    return None


def check_routing():
    problem = collision(lanes)
    if problem:
        raise ValueError(problem)
    for (net, y, left, right), (other, other_y, other_left, other_right) in combinations(jogs, 2):
        if net != other and abs(y - other_y) < LANE_PITCH - 1e-6 and left < other_right + LANE_PITCH - 1e-6 \
                and other_left < right + LANE_PITCH - 1e-6:
            raise ValueError(f"the {net} and {other} jogs at {y:.2f} and {other_y:.2f} um collide")


def tie_dummy(dummy, rail):
    """Gate head above the channel, tied with both strips to the rail above."""
    dummy.gate_head("top")
    block.rect("metal1", dummy.strips[0].left, dummy.activ.top, dummy.strips[-1].right, rail.bottom)


single("M5", "M8", "M17", "M19", "M7", "M13", "M14", "M21", "M11", "M12", "M20", "M22", "M6")

# bias row

bias = block.row([mos(name) for name in ("M5", "M8", "M17", "M19", "M7")], 0.0, 0.0, "bottom")
m5, m8, m17, m19, m7 = bias
ibias_bar = block.fill("metal1", span(device.gate_head("top") for device in bias))
block.join_up(m8.drains, ibias_bar.bottom)
bias_y = m5.activ.center().y
tail_x = m5.drains[0].center().x
land_strip(m5.drains[0], bias_y)
drain_track(m7.drains, bias_y)

# pair, mirror and cascodes

pair_order = interleave("M1", "M2")
mirror_order = interleave("M15", "M16")
pair_parts = [mos("M1")] + [mos(name) for name in pair_order] + [mos("M1")]
mirror_parts = [mos("M15")] + [mos(name) for name in mirror_order] + [mos("M15")]
cascode_parts = [mos(name) for name in flanked("M13", "M14") + ["M21"]]
footed = max(part.activ.height() for part in pair_parts + mirror_parts) + ROW_FOOT
upper_level = snap(ibias_bar.top + CHANNEL + max(footed, *(part.activ.height() for part in cascode_parts)))

pair = block.row(pair_parts, 0.0, upper_level, "top")
mirror = block.row(mirror_parts, pair[-1].activ.right + ROW_GAP, upper_level, "top")
cascode_row = block.row(cascode_parts, mirror[-1].activ.right + ROW_GAP, upper_level, "top")
nmos_cascode_dummies = (cascode_row[0], cascode_row[3])
m13, m14, m21 = cascode_row[1], cascode_row[2], cascode_row[4]
pair_core, mirror_core = pair[1:-1], mirror[1:-1]
m1s, m2s = of(pair_core, pair_order, "M1"), of(pair_core, pair_order, "M2")
m15s, m16s = of(mirror_core, mirror_order, "M15"), of(mirror_core, mirror_order, "M16")

# pair inputs

inp_heads = [device.gate_head("top") for device in m2s]
inn_heads = [device.gate_head("top") for device in m1s]
if any(head.left < inp_heads[-1].right and head.right > inp_heads[0].left for head in inn_heads):
    raise ValueError("the pair's M2 units must stand together for the INP bar")
inp_bar = block.fill("metal1", span(inp_heads))
inn_y = m1s[0].gate_metal_y("top")
inn_track = block.hwire("metal2", inn_heads[0].center().x, inn_heads[-1].center().x, inn_y)
for head in inn_heads:
    block.via("metal1", head.center().x, inn_y, lower_pad=False, upper_pad=False)

# pair drain levels

pair_middle = pair_core[0].activ.center().y
f1_pair_y, f2_pair_y = pair_middle - TRACK_PITCH / 2, pair_middle + TRACK_PITCH / 2

# tail bus

pair_bottom = min(device.activ.bottom for device in pair_core)
tail_y = pair_bottom - 0.18 - WIRE / 2
pair_sources = strips(pair_core, "sources")
block.join_up(pair_sources, tail_y + WIRE / 2)
tail_xs = [strip.center().x for strip in pair_sources] + [tail_x]
block.hwire("metal1", min(tail_xs), max(tail_xs), tail_y)
land_bar(tail_x, tail_y)

# mirror tracks

d11_bar = block.fill("metal1", span(device.gate_head("bottom") for device in mirror_core))
# the tracks keep to the top of the row, clear of the stub below it
x1_y, x2_y = upper_level - TRACK_DEPTHS[0], upper_level - TRACK_DEPTHS[1]
for strip in strips(mirror_core, "drains"):
    inside(strip, x1_y, "M15")
    inside(strip, x2_y, "M15")
if x2_y - d11_bar.center().y < 0.56:
    raise ValueError("M15 is too narrow for the x2 track above the d11 stub")
block.track(strips(m15s, "drains") + [reach(m13.sources[0], x1_y)], x1_y)
block.track(strips(m16s, "drains") + [reach(m14.sources[0], x2_y)], x2_y)

# d11 stub and cascode drains

stub_y = d11_bar.center().y
d11_x, n1_x = m13.drains[0].center().x, m14.drains[0].center().x
stub_start = d11_bar.right - PADS["metal1"] / 2
block.via("metal1", stub_start, stub_y, lower_pad=False, upper_pad=False)
block.hwire("metal2", stub_start, d11_x, stub_y)
land_strip(reach(m13.drains[0], stub_y), stub_y)
land_strip(reach(m14.drains[0], stub_y), stub_y)

# nc bar, and a metal2 hop over the right dummy to the M21 diode

nc_bar = block.fill("metal1", span(device.gate_head("top") for device in (m13, m14)))
m21_head = m21.gate_head("top")
m21_drain, m21_source = m21.strips[0], m21.strips[-1]
block.rect("metal1", m21_drain.left, m21_head.bottom, m21_head.right, m21_head.top)
block.join_up([m21_drain], m21_head.bottom)
nc_x = m21_head.center().x
nc_hop_x = m14.fingers[0].center().x
block.via("metal1", nc_hop_x, nc_bar.center().y, lower_pad=False, upper_pad=False)
block.hwire("metal2", nc_hop_x, nc_x, nc_bar.center().y)
land_bar(nc_x, nc_bar.center().y)

# nmos ptap ring

nmos_devices = bias + pair + mirror + cascode_row
nmos_activ = span(device.activ for device in nmos_devices)
nmos_inner = box(nmos_activ.left - NMOS_CLEAR, nmos_activ.bottom - NMOS_CLEAR,
                 nmos_activ.right + NMOS_CLEAR, upper_level + HEAD_CLEAR)
nmos_outer, nmos_ring = block.tap_ring("ptap1", nmos_inner, PTAP)

block.join_up(strips([m5, m8, m7], "sources"), nmos_ring["bottom"].top)
block.join_up(strips(mirror_core, "sources"), nmos_ring["top"].bottom)
for dummy in (pair[0], pair[-1], mirror[0], mirror[-1]) + nmos_cascode_dummies:
    tie_dummy(dummy, nmos_ring["top"])
# M21's right strip is its source, tied across to the ring
m21_y = m21.activ.center().y
block.rect("metal1", m21_source.left, m21_y - WIRE / 2, nmos_ring["right"].left, m21_y + WIRE / 2)

# pmos rows

pmos_bottom = pmos_level(nmos_outer.top)
source_order = interleave("M9", "M10")
cascode_order = flanked("M11", "M12")
top_names = ["M9"] + source_order + ["M9"] + ["M18"] * units("M18") + ["M22", "M20"] + cascode_order
top_parts = [mos(name) for name in top_names]
m6_part = mos("M6")
cascode_height = max(mos("M11").activ.height(), mos("M12").activ.height())
row_height = max(part.activ.height() for part in top_parts[:-len(cascode_order)])
pmos_top = snap(pmos_bottom + max(cascode_height, m6_part.activ.height() + PMOS_ROW_GAP + row_height))

top_row = block.row(top_parts, 0.0, pmos_top, "top")
count = len(source_order)
source_dummies = (top_row[0], top_row[count + 1])
source_core = top_row[1:count + 1]
m9s, m10s = of(source_core, source_order, "M9"), of(source_core, source_order, "M10")
m18s = top_row[count + 2:count + 2 + units("M18")]
m22, m20, cascode_left, m11, m12, cascode_right = top_row[-6:]
pmos_cascode_dummies = (cascode_left, cascode_right)

# pb bar

pb_bar = block.fill("metal1", span(device.gate_head("bottom") for device in source_core + m18s + [m22]))
block.join_up(strips(m18s, "drains"), pb_bar.top)

# pc diode and cascode gates

m20_head = m20.gate_head("bottom")
m20_drain = m20.drains[0]
block.rect("metal1", m20_head.left, m20_head.bottom, max(m20_head.right, m20_drain.right), m20_head.top)
block.extend(m20_drain, m20_head.top)
pc_bar = block.fill("metal1", span(device.gate_head("top") for device in (m11, m12)))

# the diode's drain reaches the cascode gates by a metal2 hop over the left dummy, where the pc lane lands
pc_hop_x = m11.fingers[0].center().x
pc_top_x = cascode_left.activ.center().x
block.via("metal1", m20_drain.center().x, pc_bar.center().y, upper_pad=False)
block.extend(m20_drain, pc_bar.center().y)
block.via("metal1", pc_hop_x, pc_bar.center().y, lower_pad=False, upper_pad=False)
block.hwire("metal2", m20_drain.center().x, pc_hop_x, pc_bar.center().y)
land_track(pc_top_x, pc_bar.center().y)

# drains under the well top

f1_top_y, f2_top_y, nc_top_y = (pmos_top - depth for depth in TRACK_DEPTHS)
for strip in strips(source_core + [m22], "drains"):
    for y in (f1_top_y, f2_top_y, nc_top_y):
        inside(strip, y, "M9")
land_strip(m22.drains[0], nc_top_y)

# n1 and d11 levels

m6_y = snap(pmos_bottom + m6_part.activ.height() / 2)
n1_y = pmos_bottom + m6_part.activ.height() + HEAD_MIDDLE
n1_top_x = m12.drains[0].center().x
d11_top_x = m11.drains[0].center().x
d11_y = n1_y + LANE_PITCH
land_strip(reach(m11.drains[0], d11_y), d11_y)

# Rz's n1 end sits level with a landing on M12, low enough for its body to stay within the block.

rz = devices["Rz"]
rz_part = block.part("rppd", w=um(rz["w"]), l=um(rz["l"]))
rz_reach = rz_part.strips[-1].center().y - rz_part.bbox.bottom
rz_y = snap(max(n1_y, min(nmos_outer.bottom + rz_reach, f2_top_y - LANE_PITCH)))

# lane plan

pb_bar_y, pc_bar_y, nc_bar_y = pb_bar.center().y, pc_bar.center().y, nc_bar.center().y
band = [snap(nmos_outer.top - PTAP + 0.35 + index * LANE_PITCH) for index in range(5)]
pair_span = (pair_core[0].activ.left + 0.2, pair_core[-1].activ.right - 0.2)
cascode_floor = min(device.activ.bottom for device in (cascode_left, m11, m12, cascode_right))


def free_x(low, high, taken):
    """The position nearest the middle of low to high that keeps a lane pitch from every taken one."""
    middle = (low + high) / 2
    for step in range(int((high - low) / 2 / 0.05) + 1):
        for x in (middle - step * 0.05, middle + step * 0.05):
            if low <= x <= high and all(abs(x - other) >= LANE_PITCH for other in taken):
                return snap(x)
    return None


def levelled(order):
    return [(net, x, y, level) for (net, x, y, _, _), level in zip(order, band)] + \
           [(net, x, level, y) for (net, _, _, x, y), level in zip(order, band)]


def plan(pb_strip, pc_strip, out_strip, m6_drain, m6_left=None):
    """Lane positions and the order of the band levels, or None where two lanes would meet. The drain
    strips name where the pb, pc and out lanes rise from. M6 stands over the M7 lane unless m6_left is
    given, and then the out net jogs in the band as well."""
    pb_x, pc_x, out_x = (strip.center().x for strip in (pb_strip, pc_strip, out_strip))
    if not pb_bar.left + 0.2 <= pb_x <= pb_bar.right - 0.2:
        return None
    drain_offset = m6_drain.center().x - m6_part.activ.left
    jogged = m6_left is not None
    if not jogged:
        m6_left = out_x - drain_offset
    if m6_left + m6_part.activ.width() > cascode_left.activ.left - ROW_GAP and cascode_floor < n1_y + 0.5:
        return None
    out_top_x = m6_left + drain_offset
    crossings = [
        ("n1", n1_x, stub_y, n1_top_x, rz_y),
        ("nc", nc_x, nc_bar_y, m22.drains[0].center().x, nc_top_y),
        ("d11", d11_x, stub_y, d11_top_x, d11_y),
        ("pc", pc_x, bias_y, pc_top_x, pc_bar_y),
    ]
    fixed = [("tail", tail_x, bias_y, tail_y), ("pb", pb_x, bias_y, pb_bar_y)]
    if jogged:
        crossings.append(("out", out_x, bias_y, out_top_x, m6_y))
    else:
        fixed.append(("out", out_x, bias_y, m6_y))
    taken = [x for _, x, _, _ in fixed] + [x for crossing in crossings for x in (crossing[1], crossing[3])]
    f1_x = free_x(*pair_span, taken)
    f2_x = None if f1_x is None else free_x(*pair_span, taken + [f1_x])
    if f2_x is None:
        return None
    fixed += [("f1", f1_x, f1_pair_y, f1_top_y), ("f2", f2_x, f2_pair_y, f2_top_y)]
    for order in permutations(crossings):
        if collision(fixed + levelled(order)) is None:
            return pb_x, pc_x, out_x, out_top_x, m6_left, f1_x, f2_x, order
    return None


def flipped(device):
    return [device.strips[1], device.strips[0]]


# M6 over the M7 lane where it fits, else at the left, the middle or the right of the room beside the cascodes
m6_drains = m6_part.strips[1::2]
room = cascode_left.activ.left - ROW_GAP - m6_part.activ.width()
strip_choices = [(out_strip, pb_strip, pc_strip) for out_strip in m7.drains
                 for pb_strip in flipped(m17) for pc_strip in flipped(m19)]
choices = [(*each, m6_drain, None) for m6_drain in m6_drains for each in strip_choices]
choices += [(*each, m6_drain, m6_left) for m6_left in (0.0, snap(room / 2), room)
            for m6_drain in m6_drains for each in strip_choices]
for out_strip, pb_strip, pc_strip, m6_drain, m6_left in choices:
    chosen = plan(pb_strip, pc_strip, out_strip, m6_drain, m6_left)
    if chosen:
        break
else:
    raise ValueError("no choice of drain strips and band order keeps the lanes apart")
pb_x, pc_x, out_x, out_top_x, m6_left, f1_x, f2_x, order = chosen

# M17 and M19 drains

for device, drain in ((m17, pb_strip), (m19, pc_strip)):
    land_strip(drain, bias_y)
    block.join_up([strip for strip in device.strips if strip is not drain], nmos_ring["bottom"].top)
land_track(out_x, bias_y)

# f1 and f2 tracks

block.track(strips(m1s, "drains"), f1_pair_y, [f1_x])
block.track(strips(m2s, "drains"), f2_pair_y, [f2_x])
block.track(strips(m9s, "drains") + [reach(m11.sources[0], f1_top_y)], f1_top_y, [f1_x])
block.track(strips(m10s, "drains") + [reach(m12.sources[0], f2_top_y)], f2_top_y, [f2_x])
for x, y in ((f1_x, f1_pair_y), (f2_x, f2_pair_y), (f1_x, f1_top_y), (f2_x, f2_top_y)):
    land_track(x, y)

# output device

m6 = block.place(m6_part, m6_left - m6_part.activ.left, pmos_bottom - m6_part.activ.bottom)
pmos_devices = top_row + [m6]

# a single pSD over the pmos devices, since the gaps between the PCells' own pSD break pSD.b

block.fill("psd", span(device.extents["psd"] for device in pmos_devices))

# n1 track

m6_head = m6.gate_head("top")
block.via_row("metal1", m6_head.left + 0.1, m6_head.right - 0.1, n1_y)
block.hwire("metal2", m6_head.left + 0.1, n1_top_x, n1_y)
land_track(n1_top_x, n1_y)

# M6 drains

drain_track(m6.drains, m6_y)
land_track(out_top_x, m6_y)

# nwell and ntap ring

pmos_activ = span(device.activ for device in pmos_devices)
ntap_inner = box(pmos_activ.left - PMOS_CLEAR, pmos_bottom - PMOS_CLEAR,
                 pmos_activ.right + PMOS_CLEAR, pmos_top + PMOS_CLEAR)
ntap_ring, nwell = block.well_ring(ntap_inner)

block.join_up(strips(source_core + m18s + [m22], "sources") + m20.sources, ntap_ring["top"].bottom)
block.join_up(m6.sources, ntap_ring["bottom"].top)
for dummy in source_dummies + pmos_cascode_dummies:
    tie_dummy(dummy, ntap_ring["top"])

# Rz

rz_left = max(nwell.right, nmos_outer.right) + RZ_CLEAR
resistor = block.place(rz_part, rz_left - rz_part.bbox.left, rz_y - rz_part.strips[-1].center().y)
rz_x = resistor.strips[-1].center().x
nz_y = resistor.strips[0].center().y
land_strip(reach(m12.drains[0], rz_y), rz_y)
block.hwire("metal2", n1_top_x, rz_x, rz_y)
block.via("metal1", rz_x, rz_y, lower_pad=False, upper_pad=False)
block.stack(rz_x, nz_y, "metal1", "topmetal1", bottom_pad=False)

# Cc beside Rz, top plate on nz

bottom_plate, top_plate, cc_out_x, cc_out_y = block.miller_cap(
    devices["Cc"], rz_x, nz_y, min(nmos_outer.bottom, resistor.bbox.bottom), bias_y)
jogs.append(("out", snap(cc_out_y), out_x, cc_out_x))
block.via("metal3", out_x, cc_out_y)
block.hwire("metal4", out_x, cc_out_x, cc_out_y)
block.stack(cc_out_x, cc_out_y, "metal4", "metal5", top_pad=False)

# lanes

crossing_nets = [crossing[0] for crossing in order]
if "out" not in crossing_nets:
    out_lane = lane("out", out_x, min(bias_y, cc_out_y), m6_y)
lane("tail", tail_x, bias_y, tail_y)
lane("pb", pb_x, bias_y, pb_bar_y)
land_bar(pb_x, pb_bar_y)
lane("f1", f1_x, f1_pair_y, f1_top_y)
lane("f2", f2_x, f2_pair_y, f2_top_y)
for (net, low_x, low_y, high_x, high_y), level in zip(order, band):
    if net == "out":
        low_y = min(low_y, cc_out_y)
        out_lane = lane(net, low_x, low_y, level)
    else:
        lane(net, low_x, low_y, level)
    jog(net, level, low_x, high_x)
    lane(net, high_x, level, high_y)

# substrate guard ring

inside_box = span([nmos_outer, nwell, resistor.bbox, bottom_plate, top_plate, pad("topmetal1", rz_x, nz_y)])
block.guard_ring(inside_box, nmos_ring["bottom"])

# ports

block.pin("INP", "metal1", inp_bar)
block.pin("INN", "metal2", inn_track)
block.pin("IBIAS", "metal1", ibias_bar)
block.pin("OUT", "metal3", out_lane)
block.pin("VDD", "metal1", ntap_ring["top"])
block.pin("VSS", "metal1", nmos_ring["bottom"])

check_routing()
block.write(out_path)
print(f"wrote {out_path}: {block.top.dbbox().width():.2f} x {block.top.dbbox().height():.2f} um")
