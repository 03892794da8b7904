import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import CUTS, LABEL, LAYERS, METALS, PADS, PIN, WIRE, Block, box, pad, path, segment, snap  # noqa: E402

# pSD.b: the outer pSD edges of the two guard rings, which are the cells' edges, stand this far apart
GAP = 0.31
CLEAR = 0.3
STEP = 0.05

design_path = path(globals().get("design"), "cells/opamp_biased.spice")
cells_path = path(globals().get("cells"), "build/gds")
out_path = path(globals().get("out"), "build/gds/opamp_biased.gds")

# schematic: the block's ports and its two instances

with open(design_path) as handle:
    text = re.sub(r"\n\+", " ", handle.read())
head = re.search(r"(?im)^\.subckt\s+opamp_biased\s+(.*)$", text)
if head is None:
    raise ValueError(f"{design_path} has no .subckt opamp_biased")
ports = head.group(1).split()
instances = {}
for line in re.findall(r"(?im)^(x\S+\s.*)$", text):
    words = line.split()
    instances[words[0].lower()] = (words[-1], words[1:-1])
if set(instances) != {"xamp", "xbias"}:
    raise ValueError(f"{design_path}: instances {sorted(instances)}, not xamp and xbias")

block = Block("opamp_biased")
layout, top = block.layout, block.top

# both cells copied in whole, each with its own rings, under its own name


class Placed:
    def __init__(self, instance):
        self.instance = instance
        self.cell_name, self.nets = instances[instance]
        source = pya.Layout()
        gds = os.path.join(cells_path, f"{self.cell_name}.gds")
        if not os.path.isfile(gds):
            raise ValueError(f"{gds} is missing")
        source.read(gds)
        if not source.has_cell(self.cell_name):
            raise ValueError(f"{gds} has no cell {self.cell_name}")
        origin = source.cell(self.cell_name)
        self.cell = layout.create_cell(self.cell_name)
        self.cell.copy_tree(origin)
        self.box = self.cell.dbbox()
        self.move = pya.DTrans()

        # pins and inner labels of the cell, by net
        self.pins, self.labels = {}, {}
        for name, (number, _) in LAYERS.items():
            if name not in METALS:
                continue
            for shape in self.cell.shapes(layout.layer(number, LABEL)).each():
                if shape.is_text():
                    self.labels[shape.text_string] = (name, shape.dtext.position())
            for shape in self.cell.shapes(layout.layer(number, PIN)).each():
                self.pins[shape.dbbox()] = name
        ports_of = head_ports(self.cell_name)
        self.port_nets = dict(zip(ports_of, self.nets))

    def place(self, x, y):
        self.move = pya.DTrans(snap(x), snap(y))
        top.insert(pya.DCellInstArray(self.cell.cell_index(), self.move))
        self.box = self.move * self.cell.dbbox()

    def pin(self, port):
        """The cell's pin box of a port, in the top cell."""
        layer, point = self.labels[port]
        for shape, pin_layer in self.pins.items():
            if pin_layer == layer and shape.contains(point):
                return layer, self.move * shape
        raise ValueError(f"{self.cell_name} has no pin shape under its {port} label")

    def point(self, net):
        layer, point = self.labels[net]
        return layer, self.move * point


def head_ports(cell_name):
    """The cell's own port order, from its netlist beside the block's."""
    netlist = os.path.join(os.path.dirname(design_path), f"{cell_name}.spice")
    with open(netlist) as handle:
        found = re.search(rf"(?im)^\.subckt\s+{cell_name}\s+(.*)$", re.sub(r"\n\+", " ", handle.read()))
    if found is None:
        raise ValueError(f"{netlist} has no .subckt {cell_name}")
    return [word for word in found.group(1).split() if "=" not in word]


bias = Placed("xbias")
amp = Placed("xamp")

# reference on the left, op-amp on the right, tops in line so that the VDD rails meet

bias.place(0.0, 0.0)
amp.place(bias.box.right + GAP - amp.cell.dbbox().left, bias.box.top - amp.cell.dbbox().top)
whole = bias.box + amp.box

# every shape of both cells, for keeping the new wires clear of them

drawn = {}
for name in METALS + [cut for cut, _, _ in CUTS.values()]:
    region = pya.Region(top.begin_shapes_rec(block.layer(name)))
    drawn[name] = region.merged()


# the new wires and stacks, by net, so that no two nets meet
added = []


def free(layer, shape, space=CLEAR, net=None):
    grown = box(shape.left - space, shape.bottom - space, shape.right + space, shape.top + space)
    if any(other != net and other_layer == layer and other_shape.overlaps(grown) for other, other_layer, other_shape in added):
        return False
    return drawn[layer].interacting(pya.Region(grown.to_itype(layout.dbu))).is_empty()


def stack_free(net, x, y, bottom, top_layer):
    """Room for the cuts and pads from metal bottom up to metal top_layer at (x, y)."""
    first, last = METALS.index(bottom), METALS.index(top_layer)
    for index in range(first, last):
        cut, size, _ = CUTS[METALS[index]]
        if not free(cut, box(x - size / 2, y - size / 2, x + size / 2, y + size / 2), net=net):
            return False
    return all(free(METALS[index], pad(METALS[index], x, y), net=net) for index in range(first + 1, last + 1))


def drop(net, pin, layer, target, xs, reach=None):
    """The first x of xs on the pin's centre line with room for a stack up to target and, where reach is
    given, for a target wire from there to the height reach."""
    y = pin.center().y
    for x in xs:
        x = snap(x)
        if not pin.left + PADS["metal2"] / 2 <= x <= pin.right - PADS["metal2"] / 2:
            continue
        if not stack_free(net, x, y, layer, target):
            continue
        if reach is not None and not free(target, segment(x, y, x, reach), net=net):
            continue
        return x, y
    raise ValueError(f"no room for the {net} stack to {target} on the pin at {pin}")


def along(pin, from_right=False):
    count = int((pin.right - pin.left) / STEP) + 1
    xs = [pin.left + index * STEP for index in range(count)]
    return list(reversed(xs)) if from_right else xs


def stack(net, x, y, bottom, top_layer):
    block.stack(x, y, bottom, top_layer, bottom_pad=False)
    for index in range(METALS.index(bottom) + 1, METALS.index(top_layer) + 1):
        added.append((net, METALS[index], pad(METALS[index], x, y)))


def wire(net, layer, x1, y1, x2, y2):
    shape = segment(x1, y1, x2, y2)
    if not free(layer, shape, net=net):
        raise ValueError(f"the {net} wire on {layer} from ({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f}) runs into another shape")
    added.append((net, layer, shape))
    return block.fill(layer, shape)


def cell_port(placed, net):
    """The cell's port that carries a net of the block."""
    found = [port for port, each in placed.port_nets.items() if each == net]
    if len(found) != 1:
        raise ValueError(f"{net} is on {len(found)} ports of {placed.cell_name}")
    return found[0]


# ibias: IOUT1 of the reference up on Metal3, over the reference's pmos row and down onto IBIAS of the op-amp

iout1_layer, iout1 = bias.pin(cell_port(bias, "ibias"))
ibias_layer, ibias_bar = amp.pin(cell_port(amp, "ibias"))
band = box(iout1.left - 1.0, whole.bottom, ibias_bar.right + 1.0, whole.top)
metal3_band = drawn["metal3"] & pya.Region(band.to_itype(layout.dbu))
channel = snap(metal3_band.bbox().to_dtype(layout.dbu).top + CLEAR + WIRE / 2)
if channel + WIRE / 2 > whole.top:
    raise ValueError("no room for the ibias channel inside the block")
start = drop("ibias", iout1, iout1_layer, "metal3", along(iout1), channel)
end = drop("ibias", ibias_bar, ibias_layer, "metal3", along(ibias_bar), channel)
stack("ibias", *start, iout1_layer, "metal3")
stack("ibias", *end, ibias_layer, "metal3")
wire("ibias", "metal3", start[0], start[1], start[0], channel)
ibias_wire = wire("ibias", "metal3", start[0], channel, end[0], channel)
wire("ibias", "metal3", end[0], channel, end[0], end[1])

# VDD: the two ntap ring tops meet on Metal2

vdd_layer, vdd_left = bias.pin("VDD")
_, vdd_right = amp.pin("VDD")
vdd_y = snap((max(vdd_left.bottom, vdd_right.bottom) + min(vdd_left.top, vdd_right.top)) / 2)
if not vdd_left.bottom < vdd_y < vdd_left.top or not vdd_right.bottom < vdd_y < vdd_right.top:
    raise ValueError("the VDD rails of the two cells do not line up")
vdd_start = drop("VDD", box(vdd_left.left, vdd_y, vdd_left.right, vdd_y), vdd_layer, "metal2", along(vdd_left, True))
vdd_end = drop("VDD", box(vdd_right.left, vdd_y, vdd_right.right, vdd_y), vdd_layer, "metal2", along(vdd_right))
stack("VDD", *vdd_start, vdd_layer, "metal2")
stack("VDD", *vdd_end, vdd_layer, "metal2")
vdd_wire = wire("VDD", "metal2", vdd_start[0], vdd_y, vdd_end[0], vdd_y)

# VSS: from the reference's nmos ring up at its right end, then across onto the op-amp's nmos ring

vss_layer, vss_left = bias.pin("VSS")
_, vss_right = amp.pin("VSS")
vss_y = vss_right.center().y
vss_start = drop("VSS", vss_left, vss_layer, "metal2", along(vss_left, True), vss_y)
vss_end = drop("VSS", vss_right, vss_layer, "metal2", along(vss_right))
stack("VSS", *vss_start, vss_layer, "metal2")
stack("VSS", *vss_end, vss_layer, "metal2")
wire("VSS", "metal2", vss_start[0], vss_start[1], vss_start[0], vss_y)
vss_wire = wire("VSS", "metal2", vss_start[0], vss_y, vss_end[0], vss_y)

# ports: each on its cell's own pin where one cell carries it, the supplies on their new wires

routed = {"VDD": ("metal2", vdd_wire), "VSS": ("metal2", vss_wire)}
for port in ports:
    if port in routed:
        block.pin(port, *routed[port])
        continue
    owners = [placed for placed in (amp, bias) if port in placed.port_nets.values()]
    if len(owners) != 1:
        raise ValueError(f"port {port} is on {len(owners)} cells and has no route of its own")
    block.pin(port, *owners[0].pin(cell_port(owners[0], port)))

# inner nets by their names in the extracted netlist, so that a bench reaches them

block.label("ibias", "metal3", ibias_wire)
for net in ("pbias", "nbias"):
    layer, point = bias.point(net)
    top.shapes(layout.layer(LAYERS[layer][0], LABEL)).insert(pya.DText(f"{bias.instance}_{net}", point.x, point.y))

block.write(out_path)
size = top.dbbox()
print(f"wrote {out_path}: {size.width():.2f} x {size.height():.2f} um, cells {GAP:g} um apart")
