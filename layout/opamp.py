import os
import sys
from functools import partial

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common  # noqa: E402
from common import (GATE_METAL_FAR, HEAD_CLEAR, NMOS_CLEAR, PMOS_CLEAR, PTAP, WIRE,  # noqa: E402
                    Block, box, load_devices, pad, path, pmos_level, row_width, snap, span, um)

MIRROR_TO_OUTPUT = 1.2
TRACK_OFFSET = 0.3

design_path = path(globals().get("design"), "designs/opamp.toml")
out_path = path(globals().get("out"), "build/gds/opamp.gds")
devices = load_devices(design_path)

block = Block("opamp")
mos = partial(common.mos, block, devices)


def drain_track(devices_on_track, y, extra=()):
    return block.track([strip for device in devices_on_track for strip in device.drains], y, extra)


# bias row: M8, M5, M7 with their gates on one IBIAS bar

m8, m5, m7 = block.row([mos("M8"), mos("M5"), mos("M7")], 0.0, 0.0, "top")
bias_heads = [device.gate_head("top") for device in (m8, m5, m7)]
ibias_bar = block.fill("metal1", span(bias_heads))
block.join_up(m8.drains, ibias_bar.bottom)

# input pair: ABBA with a dummy at each end

pair_level = GATE_METAL_FAR + 0.23 + WIRE + 0.18
pair_parts = [mos("M1"), mos("M1"), mos("M2"), mos("M2"), mos("M1"), mos("M1")]
bias_center = (m8.activ.left + m7.activ.right) / 2
pair_left = snap(bias_center - row_width(pair_parts) / 2)
pair_dummy_left, m1a, m2a, m2b, m1b, pair_dummy_right = block.row(pair_parts, pair_left, pair_level, "bottom")
pair_devices = [pair_dummy_left, m1a, m2a, m2b, m1b, pair_dummy_right]
pair_top = max(device.activ.top for device in pair_devices)
pair_center = (m1a.activ.left + m1b.activ.right) / 2

inn_heads = [m1a.gate_head("top"), m1b.gate_head("top")]
inp_bar = block.fill("metal1", span([m2a.gate_head("top"), m2b.gate_head("top")]))
inn_y = m1a.gate_metal_y("top")
inn_track = block.hwire("metal2", inn_heads[0].center().x, inn_heads[1].center().x, inn_y)
for head in inn_heads:
    block.via("metal1", head.center().x, inn_y, lower_pad=False, upper_pad=False)

# tail: pair sources down to a Metal1 bus, M5 drain up to it on Metal2

tail_y = pair_level - 0.18 - WIRE / 2
pair_sources = m1a.sources + m2a.sources + m2b.sources + m1b.sources
block.join_up(pair_sources, tail_y + WIRE / 2)
m5_y = m5.activ.center().y
drain_track([m5], m5_y)
m5_drain_x = m5.drains[-1].center().x
block.vwire("metal2", m5_drain_x, m5_y, tail_y)
block.via("metal1", m5_drain_x, tail_y, lower_pad=False, upper_pad=False)
tail_xs = [strip.center().x for strip in pair_sources] + [m5_drain_x]
block.hwire("metal1", min(tail_xs), max(tail_xs), tail_y)

# nmos ptap ring

nmos_devices = [m8, m5, m7] + pair_devices
nmos_activ = span(device.activ for device in nmos_devices)
nmos_inner = box(nmos_activ.left - NMOS_CLEAR, nmos_activ.bottom - NMOS_CLEAR,
                 nmos_activ.right + NMOS_CLEAR, pair_top + HEAD_CLEAR)
nmos_outer, nmos_ring = block.tap_ring("ptap1", nmos_inner, PTAP)

block.join_up(m8.sources + m5.sources + m7.sources, nmos_ring["bottom"].top)
for dummy in (pair_dummy_left, pair_dummy_right):
    dummy.gate_head("top")
    block.rect("metal1", dummy.strips[0].left, dummy.activ.top, dummy.strips[-1].right, nmos_ring["top"].bottom)

# pmos row: mirror with a dummy at each end, then M6

mirror_level = pmos_level(nmos_outer.top)
mirror_parts = [mos("M3"), mos("M3"), mos("M4"), mos("M4"), mos("M3"), mos("M3")]
mirror_left = snap(pair_center - row_width(mirror_parts) / 2)
mirror_dummy_left, m3a, m4a, m4b, m3b, mirror_dummy_right = block.row(mirror_parts, mirror_left, mirror_level, "bottom")
(m6,) = block.row([mos("M6")], mirror_dummy_right.activ.right + MIRROR_TO_OUTPUT, mirror_level, "bottom")
pmos_devices = [mirror_dummy_left, m3a, m4a, m4b, m3b, mirror_dummy_right, m6]

# one pSD over the mirror row, as the gaps between the PCells' own pSD would break pSD.b
block.fill("psd", span(device.extents["psd"] for device in pmos_devices[:-1]))

# n2 bar under the mirror gates, long enough to reach the diode drains
mirror_heads = [device.gate_head("bottom") for device in (m3a, m4a, m4b, m3b)]
diodes = m3a.drains + m3b.drains
n2_bar = span(mirror_heads)
n2_bar = block.rect("metal1", min(n2_bar.left, diodes[0].left), n2_bar.bottom, max(n2_bar.right, diodes[-1].right), n2_bar.top)
block.join_up(diodes, n2_bar.top)
n1_bar = m6.gate_head("bottom")
gate_y = m6.gate_metal_y("bottom")

# nwell and ntap ring

pmos_activ = span(device.activ for device in pmos_devices)
ntap_inner = box(pmos_activ.left - PMOS_CLEAR, mirror_level - PMOS_CLEAR,
                 pmos_activ.right + PMOS_CLEAR, pmos_activ.top + PMOS_CLEAR)
ntap_ring, nwell = block.well_ring(ntap_inner)

block.join_up([strip for device in (m3a, m4a, m4b, m3b, m6) for strip in device.sources], ntap_ring["top"].bottom)
for dummy in (mirror_dummy_left, mirror_dummy_right):
    block.short_dummy(dummy, ntap_ring["top"])

# n1: pair and mirror drains, M6 gate, Rz

pair_middle = (pair_level + min(device.activ.top for device in pair_devices)) / 2
n1_pair_y, n2_pair_y = pair_middle - TRACK_OFFSET, pair_middle + TRACK_OFFSET
mirror_y = m4a.activ.center().y
jog_x = (mirror_dummy_right.activ.right + m6.activ.left) / 2

n1_pair_xs = [strip.center().x for device in (m2a, m2b) for strip in device.drains]
n1_x = snap((min(n1_pair_xs) + max(n1_pair_xs)) / 2)
drain_track([m2a, m2b], n1_pair_y, [n1_x])
drain_track([m4a, m4b], mirror_y, [n1_x, jog_x])
block.vwire("metal2", jog_x, mirror_y, gate_y)
block.vwire("metal3", n1_x, n1_pair_y, mirror_y)
block.via("metal2", n1_x, n1_pair_y, lower_pad=False, upper_pad=False)
block.via("metal2", n1_x, mirror_y, lower_pad=False, upper_pad=False)
block.via_row("metal1", n1_bar.left + 0.1, n1_bar.right - 0.1, gate_y)

# n2: pair drains up to the mirror gates

reach = [x for x in (snap(n1_x - 1.0), snap(n1_x + 1.0)) if n2_bar.left + 0.2 <= x <= n2_bar.right - 0.2]
if not reach:
    raise ValueError("the n2 riser misses the mirror's gate bar")
n2_x = reach[0]
drain_track([m1a, m1b], n2_pair_y, [n2_x])
block.vwire("metal3", n2_x, n2_pair_y, gate_y)
block.via("metal2", n2_x, n2_pair_y, lower_pad=False, upper_pad=False)
block.via("metal1", n2_x, gate_y, lower_pad=False, upper_pad=True)
block.via("metal2", n2_x, gate_y, lower_pad=False, upper_pad=False)

# out: M7 and M6 drains to a Metal3 riser beside the wells

out_x = snap(max(nmos_outer.right, nwell.right) + 0.6)
m7_y, m6_y = m7.activ.center().y, m6.activ.center().y
drain_track([m7], m7_y, [out_x])
drain_track([m6], m6_y, [out_x])
for y in (m7_y, m6_y):
    block.via("metal2", out_x, y, lower_pad=False, upper_pad=False)

# Rz, from the n1 line at gate level down to the nz stack

rz = devices["Rz"]
rz_part = block.part("rppd", w=um(rz["w"]), l=um(rz["l"]))
resistor = block.place(rz_part, out_x + WIRE / 2 + 1.0 - rz_part.bbox.left, gate_y - rz_part.strips[-1].center().y)
rz_x = resistor.strips[-1].center().x
nz_y = resistor.strips[0].center().y
block.hwire("metal2", jog_x, rz_x, gate_y)
block.via("metal1", rz_x, gate_y, lower_pad=False, upper_pad=False)
block.stack(rz_x, nz_y, "metal1", "topmetal1", bottom_pad=False)

# Cc beside the active area: top plate nz, bottom plate out

bottom_plate, top_plate, cc_out_x, cc_out_y = block.miller_cap(
    devices["Cc"], rz_x, nz_y, min(nmos_outer.bottom, resistor.bbox.bottom), m7_y)
block.hwire("metal3", out_x, cc_out_x, cc_out_y)
block.stack(cc_out_x, cc_out_y, "metal3", "metal5", top_pad=False)
out_riser = block.vwire("metal3", out_x, min(m7_y, cc_out_y), max(m6_y, cc_out_y))

# substrate guard ring

inside = span([nmos_outer, nwell, resistor.bbox, bottom_plate, top_plate, pad("topmetal1", rz_x, nz_y), out_riser])
block.guard_ring(inside, nmos_ring["bottom"])

# ports

block.pin("INP", "metal1", inp_bar)
block.pin("INN", "metal2", inn_track)
block.pin("IBIAS", "metal1", ibias_bar)
block.pin("OUT", "metal3", out_riser)
block.pin("VDD", "metal1", ntap_ring["top"])
block.pin("VSS", "metal1", nmos_ring["bottom"])

block.write(out_path)
print(f"wrote {out_path}: {block.top.dbbox().width():.2f} x {block.top.dbbox().height():.2f} um")
