import math
import os
import sys
from functools import partial

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common  # noqa: E402
from common import (GATE_METAL_FAR, HEAD_CLEAR, HEAD_MIDDLE, NMOS_CLEAR, PADS, PMOS_CLEAR, PTAP,  # noqa: E402
                    ROW_GAP, WIRE, Block, box, load_devices, path, pmos_level, row_width, snap, span, um)

TRACK_SPACE = 0.3
METAL2_SPACE = 0.22

# the resistor lanes overlap in pSD, SalBlock and EXTBlock, because a gap between them
# would have to meet the spacing rules of all three (0.42 um for SalBlock)
LANE_PITCH = 0.85

# the pbias and ns tracks cross every core unit, far enough apart for the via pad that M1's source gets on the ns track,
# and on a narrow unit they move towards its edges, down to where the strips still hold their vias
TRACK_EDGE = 0.325
TRACK_EDGE_MIN = 0.18
TRACK_PITCH = 0.6

# the vias from the gate bars to the nbias riser get a flat Metal2 pad, which keeps clear of an ns track near the bar
FLAT_PAD = (0.62, 0.26)
RISER_PITCH = 0.8

# rough height of the pmos row, the supply band and the resistors, used only to choose the core rows
BAND_ESTIMATE = 25.0

design_path = path(globals().get("design"), "designs/biasgen.toml")
out_path = path(globals().get("out"), "build/gds/biasgen.gds")
devices = load_devices(design_path)

block = Block("biasgen")

# every unit is drawn as a single finger, however wide
mos = partial(common.mos, block, devices, fingers=1)


def count(name, key="units"):
    value = int(devices[name].get(key, 1))
    if value < 1:
        raise ValueError(f"{name}: {key} must be at least 1")
    return value


def diode(device):
    """Gate head below the channel, widened over the drain strip, which runs down into it."""
    head = device.gate_head("bottom")
    drain = device.drains[-1]
    head = block.rect("metal1", head.left, head.bottom, max(head.right, drain.right), head.top)
    block.extend(drain, head.top)
    return head


def stack_on_strip(strip, y):
    block.strip_via(strip, y)
    block.stack(strip.center().x, y, "metal2", "metal3")


def drain_offset(part):
    return part.strips[-1].center().x - part.activ.left


# every Metal3 riser, checked against the others before the file is written
risers = []


def riser(net, x, y1, y2):
    risers.append((net, x, min(y1, y2), max(y1, y2)))
    return block.vwire("metal3", x, y1, y2)


def crossing(x, y1, y2, net=None):
    """The first riser of another net that a riser at x between y1 and y2 would touch."""
    low, high = min(y1, y2), max(y1, y2)
    for other, other_x, bottom, top in risers:
        if other != net and abs(other_x - x) < RISER_PITCH and bottom < high + 0.5 and low < top + 0.5:
            return other, other_x
    return None


# core array: M1 amid the M2 units, common centroid, a dummy at each row end

m1_part, m2_part = mos("M1"), mos("M2")
ctat_preview = [mos("M7")] * (count("M7") + 2) + [mos("M8")]
pmos_names = ["M11", "M5", "M4", "M3", "M9", "M10", "M6", "M12"]
pmos_preview = [mos("M3")] + [mos(name) for name in pmos_names] + [mos("M3")]
lane_lengths = [devices[name]["l"] + 1.2 for name in ("RS", "R2")]
m2_units = count("M2")
cell_width = max(m1_part.activ.width(), m2_part.activ.width())
core_height = max(m1_part.activ.height(), m2_part.activ.height())
row_pitch = core_height + GATE_METAL_FAR + NMOS_CLEAR


def grid(rows):
    """Columns for this many rows, odd so that M1 sits in the middle; None where the end rows cannot take the spares.
    The bottom row keeps an M2 right of the middle column, where the pbias riser comes down."""
    columns = max(3, math.ceil((m2_units + 1) / rows))
    columns += 1 - columns % 2
    spares = rows * columns - 1 - m2_units
    if rows == 1:
        return columns if spares <= 1 else None
    if (spares + 1) // 2 > columns - 1 or spares // 2 > columns - 3:
        return None
    return columns


def footprint(rows):
    columns = grid(rows)
    width = (columns + 2) * (cell_width + ROW_GAP) + row_width(ctat_preview)
    width = max(width, row_width(pmos_preview), *lane_lengths)
    height = max(rows * row_pitch, max(part.activ.height() for part in ctat_preview) + GATE_METAL_FAR)
    return width * (height + BAND_ESTIMATE)


single_row = (grid(1) + 2) * (cell_width + ROW_GAP) + row_width(ctat_preview)
if single_row <= 1.5 * max(row_width(pmos_preview), *lane_lengths):
    rows = 1
else:
    rows = min((option for option in range(3, m2_units + 2, 2) if grid(option)), key=footprint, default=1)
columns = grid(rows)
center_row, center_column = rows // 2, columns // 2

# slots that M2 does not fill become dummies at the ends of the top and bottom rows, in pairs
# mirrored through M1, so the M2 units keep their centroid on M1
spare_slots = []
for pair in range(columns):
    column = pair // 2 if pair % 2 == 0 else columns - 1 - pair // 2
    for slot in ((0, column), (rows - 1, columns - 1 - column)):
        if slot not in spare_slots and len(spare_slots) < rows * columns - 1 - m2_units:
            spare_slots.append(slot)

# every core part stands on its row's bottom edge, so the gate heads of M1 and M2 line up in one bar
slot_width = cell_width + ROW_GAP
core_rows = []
for row_index in range(rows):
    bottom = -row_index * row_pitch - core_height
    placed = []
    for column in range(-1, columns + 1):
        if column in (-1, columns) or (row_index, column) in spare_slots:
            kind, part = "dummy", m2_part
        elif (row_index, column) == (center_row, center_column):
            kind, part = "M1", m1_part
        else:
            kind, part = "M2", m2_part
        left = (column + 1) * slot_width
        placed.append((kind, block.place(part, left - part.activ.left, bottom - part.activ.bottom)))
    core_rows.append(placed)

left_dummies = [placed[0][1] for placed in core_rows]
right_dummies = [placed[-1][1] for placed in core_rows]
m1 = core_rows[center_row][center_column + 1][1]
core = [device for placed in core_rows for _, device in placed]
track_edge = min(TRACK_EDGE, (m2_part.activ.height() - TRACK_PITCH) / 2)
if track_edge < TRACK_EDGE_MIN - 1e-9:
    raise ValueError(f"M2 w={devices['M2']['w']:g} um has no room for the pbias and ns tracks")
if rows > 1 and m1_part.activ.height() < track_edge + 0.2:
    raise ValueError(f"M1 w={devices['M1']['w']:g} um has no room for its VSS via on the ns track")

# gate bars, a pbias track near the top of each M2 and an ns track near its bottom

nbias_bars, pbias_ys, ns_ys = [], [], []
for placed in core_rows:
    units = [device for kind, device in placed if kind in ("M1", "M2")]
    nbias_bars.append(block.fill("metal1", span(device.gate_head("bottom") for device in units)))
    pbias_ys.append(placed[0][1].activ.top - track_edge)
    ns_ys.append(placed[0][1].activ.bottom + track_edge)
block.extend(m1.drains[0], nbias_bars[center_row].top)

# the pbias riser drops through the rightmost M2 of the bottom row to the MS3 drain below it
pbias_device = [device for kind, device in core_rows[-1] if kind == "M2"][-1]
pbias_x = pbias_device.drains[0].center().x
nbias_x = m1.drains[0].center().x
for placed, pbias_y in zip(core_rows, pbias_ys):
    drains = [strip for kind, device in placed if kind == "M2" for strip in device.drains]
    block.track(drains, pbias_y, [pbias_x])

# spares share the gate head metal of the end dummy beside them
for placed in core_rows:
    kinds = [kind for kind, _ in placed]
    first_unit = next(index for index, kind in enumerate(kinds) if kind != "dummy")
    last_unit = max(index for index, kind in enumerate(kinds) if kind != "dummy")
    for _, spare in placed[1:first_unit] + placed[last_unit + 1:-1]:
        spare.gate_head("bottom")
    for run in (placed[:first_unit], placed[last_unit + 1:]):
        if len(run) > 1:
            first, last = run[0][1], run[-1][1]
            block.rect("metal1", first.strips[0].left, first.activ.bottom - GATE_METAL_FAR,
                       last.strips[-1].right, first.activ.top)

# ctat row: M7 units between dummies, then M8

m7_units = count("M7")
ms2_part = mos("MS2")
ctat_left = max(right_dummies[-1].activ.right, right_dummies[-1].activ.left + ms2_part.activ.width()) + ROW_GAP
ctat = block.row([mos("M7")] * (m7_units + 2) + [mos("M8")], ctat_left, 0.0, "top")
ctat_dummies, m7, m8 = [ctat[0], ctat[-2]], ctat[1:-2], ctat[-1]

nx_bar = block.fill("metal1", span(device.gate_head("bottom") for device in m7))
ny_y = m7[0].activ.center().y
ny_head = m8.gate_head("top")
ny_jog = ctat[-2].activ.center().x
block.track([strip for device in m7 for strip in device.drains], ny_y, [ny_jog])
block.vwire("metal2", ny_jog, ny_y, ny_head.center().y)
block.hwire("metal2", ny_jog, ny_head.center().x, ny_head.center().y)
block.via("metal1", ny_head.center().x, ny_head.center().y, lower_pad=False, upper_pad=False)

nx_y = nx_bar.center().y
m8_source = m8.sources[0]
if nx_bar.bottom < m8_source.bottom:
    block.extend(m8_source, nx_bar.bottom)
    m8_source = box(m8_source.left, nx_bar.bottom, m8_source.right, m8_source.top)
block.strip_via(m8_source, nx_y)
block.via("metal1", nx_bar.right - 0.3, nx_y, lower_pad=False, upper_pad=False)
block.hwire("metal2", nx_bar.right - 0.3, m8.sources[0].center().x, nx_y)

# start-up pull-down MS2 under the right dummy column, its source up to the dummy strap

bottom_bar = nbias_bars[-1]
under = bottom_bar.bottom - NMOS_CLEAR
ms2, = block.row([ms2_part], right_dummies[-1].activ.left, under, "top")
strap_bottom = right_dummies[-1].activ.bottom - GATE_METAL_FAR
block.extend(ms2.sources[0], strap_bottom)
start = [ms2]

ms2_head = ms2.gate_head("bottom")
nbias_jog = ms2_head.center().x
st_x, st_y = ms2.drains[0].center().x, ms2.activ.center().y
if st_x - nbias_jog < WIRE / 2 + METAL2_SPACE + PADS["metal2"] / 2:
    raise ValueError(f"MS2 l={devices['MS2']['l']:g} um leaves no room for its gate wire beside the st via")
block.via("metal1", nbias_jog, ms2_head.center().y, lower_pad=False, upper_pad=False)
block.vwire("metal2", nbias_jog, ms2_head.center().y, bottom_bar.center().y)
block.hwire("metal2", nbias_jog, bottom_bar.right - 0.35, bottom_bar.center().y, width=FLAT_PAD[1])
block.via("metal1", bottom_bar.right - 0.3, bottom_bar.center().y, lower_pad=False, upper_pad=False)
stack_on_strip(ms2.drains[0], st_y)

# start-up injection MS3 with its drain under the pbias riser, its source up to the bottom gate bar

ms3_part = mos("MS3")
ms3 = block.place(ms3_part, pbias_x - ms3_part.strips[-1].center().x, under - ms3_part.activ.top)
if ms3.activ.right + ROW_GAP > ms2.activ.left + 1e-6 or ms3.sources[0].left < bottom_bar.left:
    raise ValueError("MS3 does not fit between the bottom gate bar and MS2")
block.extend(ms3.sources[0], bottom_bar.bottom)
st_head = ms3.gate_head("bottom")
block.via("metal1", st_head.center().x, st_head.center().y, lower_pad=False)
block.via("metal2", st_head.center().x, st_head.center().y)
block.hwire("metal3", st_head.center().x, st_x, st_head.center().y)
stack_on_strip(ms3.drains[0], ms3.activ.center().y)
riser("pbias", pbias_x, pbias_ys[-1], ms3.activ.center().y)
riser("st", st_x, st_y, st_head.center().y)
start.append(ms3)

# resistor lanes, each string in the order of the netlist's chain, folded end to end

nmos_parts = core + ctat + start
obstacles = [box(device.activ.left, device.activ.bottom - GATE_METAL_FAR, device.activ.right, device.activ.top)
             for device in nmos_parts]


def lowest(left, right):
    return min(shape.bottom for shape in obstacles if shape.right > left - NMOS_CLEAR and shape.left < right + NMOS_CLEAR)


def lanes(name, anchor_side, options, usable=lambda option: True, wiring=lambda option: [], preferred=None):
    """The segments of one resistor as lanes at the offset that leaves the nmos area smallest, the first
    lane's anchor_side end carrying the chain's first node."""
    part = block.part("rppd", w=um(devices[name]["w"]), l=um(devices[name]["l"]))
    turned = pya.DTrans(3, False, 0, 0) * part.bbox
    segments = count(name, "segments")
    height = (segments - 1) * LANE_PITCH + turned.height()
    extent = span(obstacles)

    def top_at(option):
        return lowest(option + turned.left, option + turned.right) - NMOS_CLEAR

    def area(option):
        top = top_at(option)
        total = span([extent, box(option + turned.left, top - height, option + turned.right, top)] + wiring(option))
        return round(total.width() * total.height(), 3), option != preferred, option

    x = min((option for option in options if usable(option)), key=area)
    top = top_at(x)
    placed = []
    for index in range(segments):
        lane_top = top - index * LANE_PITCH
        placed.append(block.place(part, x, lane_top - turned.top, rotation=3))
    obstacles.extend(lane.bbox for lane in placed)

    # the turns alternate sides
    ends = []
    for index, lane in enumerate(placed):
        first = 0 if (index % 2 == 0) == (anchor_side == "left") else 1
        ends.append((lane.strips[first].center(), lane.strips[1 - first].center()))
    for index in range(len(placed) - 1):
        block.vwire("metal1", ends[index][1].x, ends[index][1].y, ends[index + 1][0].y)
    return placed, ends[0][0], ends[-1][1]


def lane_offsets(part_name, anchor_side, first, last):
    part = block.part("rppd", w=um(devices[part_name]["w"]), l=um(devices[part_name]["l"]))
    end = part.strips[0 if anchor_side == "left" else 1].center().y
    steps = max(0, int((last - first) / 0.25))
    return [snap(first + step * 0.25) - end for step in range(steps + 1)] + [snap(last) - end]


# R2 hangs from the nx wire, which may run on under M8

nx_first = nx_bar.right - 0.3
nx_last = m8.sources[0].center().x
if nx_y < m8.activ.bottom - NMOS_CLEAR:
    nx_last += devices["R2"]["l"]
r2_lanes, nx_end, r2_vss = lanes("R2", "right", lane_offsets("R2", "right", nx_first, nx_last))
if nx_end.x > m8.sources[0].center().x:
    block.hwire("metal2", m8.sources[0].center().x, nx_end.x, nx_y)
block.vwire("metal2", nx_end.x, nx_y, nx_end.y)
block.via("metal1", nx_end.x, nx_end.y, upper_pad=False)

# RS under the core, where the ns wire comes straight down the left dummy column, or elsewhere if that
# leaves the nmos area smaller, the ns wire then running under every Metal3 riser on a Metal3 channel

rs_part = block.part("rppd", w=um(devices["RS"]["w"]), l=um(devices["RS"]["l"]))
rs_home = left_dummies[0].activ.left - (pya.DTrans(3, False, 0, 0) * rs_part.bbox).left
ns_x = rs_home + rs_part.strips[0].center().y
ns_channel = min([st_y] + [bottom for _, _, bottom, _ in risers]) - PADS["metal3"] / 2 - 0.21 - WIRE / 2
r2_wires = [nx_end.x, r2_vss.x]


def rs_usable(option):
    if abs(option - rs_home) < 1e-6:
        return True
    terminal = option + rs_part.strips[0].center().y
    return all(abs(x - wire) >= 1.0 for x in (ns_x, terminal) for wire in r2_wires) and abs(terminal - ns_x) >= 1.0


def rs_channel(option):
    if abs(option - rs_home) < 1e-6:
        return []
    return [box(ns_x, ns_channel - WIRE / 2, option + rs_part.strips[0].center().y, ns_channel + WIRE / 2)]


extent = span(obstacles)
rs_lanes, ns_end, rs_vss = lanes("RS", "left", [rs_home] + lane_offsets("RS", "left", extent.left, extent.right),
                                 rs_usable, rs_channel, rs_home)

ns_right = right_dummies[0].strips[0].center().x
for row_index, placed in enumerate(core_rows):
    sources = [(device.sources[0], device) for kind, device in placed if kind == "M2"]
    if rows > 1 and row_index == center_row:
        block.track([strip for strip, device in sources if device.activ.right < m1.activ.left], ns_ys[row_index], [ns_x])
        block.track([strip for strip, device in sources if device.activ.left > m1.activ.right], ns_ys[row_index], [ns_right])
    else:
        block.track([strip for strip, _ in sources], ns_ys[row_index], [ns_x] + ([ns_right] if rows > 1 else []))
if abs(ns_end.x - ns_x) < 1e-6:
    block.vwire("metal2", ns_x, ns_ys[0], ns_end.y)
    block.via("metal1", ns_x, ns_end.y, upper_pad=False)
else:
    block.vwire("metal2", ns_x, ns_ys[0], ns_channel)
    block.via("metal2", ns_x, ns_channel)
    block.hwire("metal3", ns_x, ns_end.x, ns_channel)
    block.vwire("metal3", ns_end.x, ns_channel, ns_end.y)
    block.stack(ns_end.x, ns_end.y, "metal1", "metal3")
    obstacles.append(box(ns_x, ns_channel - WIRE / 2, ns_end.x, ns_channel + WIRE / 2))

# with M1's source taken down to the ns track, that row's track comes in two halves, so a second
# ns wire down the right dummy column joins them
if rows > 1:
    block.vwire("metal2", ns_right, ns_ys[0], ns_ys[-1])

# nmos ptap ring

nmos_activ = span(device.activ for device in nmos_parts)
lane_bottom = min(shape.bottom for shape in obstacles)
nmos_inner = box(min(nmos_activ.left, min(lane.bbox.left for lane in rs_lanes + r2_lanes)) - NMOS_CLEAR,
                 lane_bottom - NMOS_CLEAR,
                 max(nmos_activ.right, max(lane.bbox.right for lane in rs_lanes + r2_lanes)) + NMOS_CLEAR,
                 nmos_activ.top + HEAD_CLEAR)
nmos_outer, nmos_ring = block.tap_ring("ptap1", nmos_inner, PTAP)
ring_y = nmos_ring["top"].center().y

block.join_up([strip for device in m7 for strip in device.sources], nmos_ring["top"].bottom)
for dummy in ctat_dummies:
    block.short_dummy(dummy, nmos_ring["top"])

# the end dummies of every row share one strap per column, which reaches the ring
for column in (left_dummies, right_dummies):
    for dummy in column:
        dummy.gate_head("bottom")
    block.rect("metal1", column[-1].strips[0].left, column[-1].activ.bottom - GATE_METAL_FAR,
               column[0].strips[-1].right, nmos_ring["top"].bottom)

if rows == 1:
    block.join_up(m1.sources, nmos_ring["top"].bottom)
else:
    block.strip_via(m1.sources[0], ns_ys[center_row])
    block.stack(m1.sources[0].center().x, ns_ys[center_row], "metal2", "metal3")
    riser("VSS", m1.sources[0].center().x, ns_ys[center_row], ring_y)
    block.stack(m1.sources[0].center().x, ring_y, "metal1", "metal3")


def to_ground(end):
    """The free end of a string to the ring: sideways on Metal1 at the left, else down, on Metal2 over other lanes."""
    if end.x < nmos_activ.left + 1.0:
        block.hwire("metal1", nmos_ring["left"].center().x, end.x, end.y)
        return
    lanes_below = [lane for lane in rs_lanes + r2_lanes
                   if lane.bbox.left - 0.3 < end.x < lane.bbox.right + 0.3 and lane.bbox.top < end.y - 0.5]
    if not lanes_below:
        block.vwire("metal1", end.x, nmos_ring["bottom"].center().y, end.y)
        return
    if abs(end.x - nx_end.x) < 1.0 and end.y > nx_end.y:
        raise ValueError("the ground wire of the upper resistor crosses the nx wire")
    block.via("metal1", end.x, end.y, upper_pad=False)
    block.vwire("metal2", end.x, nmos_ring["bottom"].center().y, end.y)
    block.via("metal1", end.x, nmos_ring["bottom"].center().y, lower_pad=False)


to_ground(rs_vss)
to_ground(r2_vss)

# pmos row: the two mirrors interleaved, a dummy at each end

pmos_parts = pmos_preview
ms1_part = mos("MS1")

# the pctat heads reach down to a second Metal2 track under the pbias one, and MS1 sits under both,
# far enough down that the via on its gate head keeps Metal2 spacing to the pctat track
pbias_drop = HEAD_MIDDLE
pctat_drop = pbias_drop + WIRE + TRACK_SPACE
ms1_drop = pctat_drop + WIRE / 2 + METAL2_SPACE + PADS["metal2"] / 2 + HEAD_MIDDLE + ms1_part.activ.height()
row_level = pmos_level(nmos_outer.top) + ms1_drop
pbias_row_y = row_level - pbias_drop
pctat_row_y = row_level - pctat_drop
ms1_level = row_level - ms1_drop

# nbias and ny leave the pmos row at the M4 and M10 drains and jog on Metal2 above the ptap ring
ny_channel = nmos_outer.top + 0.35
nbias_channel = ny_channel + 0.7
pctat_x = m8.drains[0].center().x
drain_y = row_level + min(part.activ.height() for part in pmos_parts[1:-1]) / 2
ms1_drain_y = ms1_level + ms1_part.activ.height() / 2

riser("pbias", pbias_x, pbias_row_y, pbias_ys[-1])
riser("pctat", pctat_x, pctat_row_y, m8.activ.center().y)
riser("st", st_x, ms1_drain_y, st_y)
riser("nbias", nbias_x, nbias_channel, bottom_bar.center().y)
riser("ny", ny_jog, ny_channel, ny_y)

offsets, left = [], 0.0
for part in pmos_parts:
    offsets.append(left + drain_offset(part))
    left += part.activ.width() + ROW_GAP


def jog_clear(upper, lower):
    return abs(upper - lower) < 1e-6 or abs(upper - lower) >= RISER_PITCH


# pmos row centred, then shifted until the nbias and ny risers clear the others
center_left = nmos_activ.center().x - row_width(pmos_parts) / 2
for shift in sorted((step * 0.05 for step in range(-400, 401)), key=abs):
    row_left = snap(center_left + shift)
    m4_x, m10_x = row_left + offsets[3], row_left + offsets[6]
    if not crossing(m4_x, nbias_channel, drain_y, "nbias") and not crossing(m10_x, ny_channel, drain_y, "ny") \
            and abs(m4_x - m10_x) >= RISER_PITCH and jog_clear(m4_x, nbias_x) and jog_clear(m10_x, ny_jog):
        break
else:
    raise ValueError("no place for the pmos row keeps the nbias and ny risers clear of the others")
pmos = dict(zip(["left"] + pmos_names + ["right"], block.row(pmos_parts, row_left, row_level, "bottom")))
pmos_devices = list(pmos.values())
block.fill("psd", span(device.extents["psd"] for device in pmos_devices))

pbias_heads = [diode(pmos["M3"])] + [pmos[name].gate_head("bottom") for name in ("M5", "M4", "M10", "M6")]
pctat_heads = [diode(pmos["M9"])] + [pmos[name].gate_head("bottom") for name in ("M11", "M12")]
for head in pbias_heads:
    block.via("metal1", head.center().x, pbias_row_y, lower_pad=False, upper_pad=False)
pbias_xs = [head.center().x for head in pbias_heads]
pctat_xs = []
for device, head in zip((pmos["M9"], pmos["M11"], pmos["M12"]), pctat_heads):
    x = device.fingers[0].center().x
    block.vwire("metal1", x, head.center().y, pctat_row_y)
    block.via("metal1", x, pctat_row_y, lower_pad=False, upper_pad=False)
    pctat_xs.append(x)

# MS1 under the gate tracks, its drain right above the MS2 drain

ms1 = block.place(ms1_part, st_x - ms1_part.strips[-1].center().x, ms1_level - ms1_part.activ.bottom)
vss_head = ms1.gate_head("top")
for step in range(int((vss_head.width() - 0.6) / 0.05) + 1):
    vss_x = snap(vss_head.left + 0.3 + step * 0.05)
    if not crossing(vss_x, vss_head.center().y, ring_y, "VSS") and all(abs(vss_x - x) >= RISER_PITCH for x in (m4_x, m10_x)):
        break
else:
    raise ValueError("no room on the MS1 gate for its VSS riser")

# drains to Metal2 tracks and Metal3 risers

stack_on_strip(pmos["M4"].drains[0], drain_y)
stack_on_strip(pmos["M10"].drains[0], drain_y)
iout1 = block.track(pmos["M11"].drains + pmos["M5"].drains, drain_y)
iout2 = block.track(pmos["M6"].drains + pmos["M12"].drains, drain_y)

pbias_track = block.hwire("metal2", min(pbias_xs + [pbias_x]), max(pbias_xs + [pbias_x]), pbias_row_y)
block.hwire("metal2", min(pctat_xs + [pctat_x]), max(pctat_xs + [pctat_x]), pctat_row_y)
stack_on_strip(m8.drains[0], m8.activ.center().y)
block.via("metal2", pbias_x, pbias_row_y, lower_pad=False)
for pbias_y in pbias_ys:
    block.via("metal2", pbias_x, pbias_y, lower_pad=False)
block.via("metal2", pctat_x, pctat_row_y, lower_pad=False)

for net, upper_x, lower_x, channel in (("nbias", m4_x, nbias_x, nbias_channel), ("ny", m10_x, ny_jog, ny_channel)):
    riser(net, upper_x, drain_y, channel)
    block.via("metal2", upper_x, channel)
    block.via("metal2", lower_x, channel)
    block.hwire("metal2", upper_x, lower_x, channel)
for bar in nbias_bars:
    block.via("metal1", nbias_x, bar.center().y, lower_pad=False, upper_pad=False)
    block.via("metal2", nbias_x, bar.center().y, lower_pad=False)
    block.rect("metal2", nbias_x - FLAT_PAD[0] / 2, bar.center().y - FLAT_PAD[1] / 2,
               nbias_x + FLAT_PAD[0] / 2, bar.center().y + FLAT_PAD[1] / 2)
block.via("metal2", ny_jog, ny_y, lower_pad=False)

block.stack(st_x, ms1_drain_y, "metal1", "metal3", bottom_pad=False)
block.strip_via(ms1.drains[0], ms1_drain_y)

# nwell and ntap ring

pmos_activ = span(device.activ for device in pmos_devices + [ms1])
ntap_inner = box(pmos_activ.left - PMOS_CLEAR, pmos_activ.bottom - PMOS_CLEAR,
                 pmos_activ.right + PMOS_CLEAR, pmos_activ.top + PMOS_CLEAR)
ntap_ring, _ = block.well_ring(ntap_inner)

block.join_up([pmos[name].sources[0] for name in pmos_names], ntap_ring["top"].bottom)
for dummy in (pmos["left"], pmos["right"]):
    block.short_dummy(dummy, ntap_ring["top"])
block.extend(ms1.sources[0], ntap_ring["bottom"].top)

# MS1 gate down to the nmos ring

block.via("metal1", vss_x, vss_head.center().y, lower_pad=False)
block.via("metal2", vss_x, vss_head.center().y)
riser("VSS", vss_x, vss_head.center().y, ring_y)
block.stack(vss_x, ring_y, "metal1", "metal3")

for net, x, bottom, top in risers:
    if crossing(x, bottom, top, net):
        other, other_x = crossing(x, bottom, top, net)
        raise ValueError(f"the {net} riser at x = {x:.2f} um runs into the {other} riser at x = {other_x:.2f} um")

# substrate guard ring

block.guard_ring(block.top.dbbox(), nmos_ring["bottom"])

# ports and the probed inner nets

block.pin("IOUT1", "metal2", iout1)
block.pin("IOUT2", "metal2", iout2)
block.pin("VDD", "metal1", ntap_ring["top"])
block.pin("VSS", "metal1", nmos_ring["bottom"])
block.label("pbias", "metal2", pbias_track)
block.label("nbias", "metal1", nbias_bars[0])

block.write(out_path)
box_size = block.top.dbbox()
rs_place = "under the core" if abs(ns_end.x - ns_x) < 1e-6 else "fed on Metal3"
print(f"wrote {out_path}: {rows} x {columns} core, RS {rs_place}, {box_size.width():.2f} x {box_size.height():.2f} um")
